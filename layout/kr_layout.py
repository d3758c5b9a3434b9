import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw
import kr_array
import kr_bias
import kr_colamp
import kr_column
import kr_load
import kr_pixel
import kr_ramp
import kr_rowdrv


def draw_blocks():
    modules = (kr_pixel, kr_load, kr_colamp, kr_ramp, kr_bias, kr_rowdrv)
    blocks = {module.__name__: module.draw_block() for module in modules}
    blocks["kr_rowramp"] = kr_ramp.draw_block("kr_rowramp", 21.6)
    return blocks


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = draw_blocks()
    for name, block in blocks.items():
        draw.write([block], folder / f"{name}.gds")
    draw.write([kr_column.draw_block(blocks)], folder / "kr_column.gds")
    draw.write([kr_array.draw_block(blocks)], folder / "kr_array.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
