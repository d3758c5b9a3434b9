import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw
from kr_load import pad

WIDTH = 24.6


def draw_block(name="kr_ramp", mim_size=23.0):
    block = draw.Block(name)
    n_y, p_y = 2.0, 4.4
    supply_y = 6.2

    # CONTROL BUFFERS
    clear_first = draw.inverter(block, 1.5, n_y, p_y, ln=0.15)
    clear_second = draw.inverter(block, 4.0, n_y, p_y, ln=0.15)
    wake_first = draw.inverter(block, 13.5, n_y, p_y, ln=0.15)
    wake_second = draw.inverter(block, 16.0, n_y, p_y, ln=0.15)
    buffers = (clear_first, clear_second, wake_first, wake_second)

    # SWITCHES AND SOURCE
    # XMdis takes its gate from the bottom bar and XMden from the top, so the
    # discharge node is the shared middle strip.
    switches = draw.mos_row(block, 7.0, n_y, "n", 1.0, 0.15, ["bottom", "top"])
    source = draw.mos_row(block, 7.0, p_y, "p", 0.42, 2.0, ["top"])
    hold = draw.mos_row(block, 10.5, p_y, "p", 0.42, 0.5, ["top"])

    # WELLS AND TAPS
    block.box("nwell", 1.0, 4.0, 19.0, supply_y + 0.6)
    draw.tap(block, 1.2, supply_y, 18.8, supply_y + draw.TAP_WIDTH, "n")
    draw.tap(block, 0.0, 0.0, WIDTH, draw.TAP_WIDTH, "p")
    rail_y = supply_y + draw.TAP_WIDTH / 2
    for stage in buffers:
        block.wire("met1", [(stage.vss_x, stage.vss_y + 0.2), (stage.vss_x, 0.2)], 0.23)
        block.wire("met1", [(stage.vdd_x, stage.vdd_y - 0.2), (stage.vdd_x, rail_y)], 0.23)
    vss_x = switches.strips[2][0]
    block.wire("met1", [(vss_x, switches.strips[2][1] + 0.2), (vss_x, 0.2)], 0.23)
    # The pfets' gate bars lie between their drains and the rail, so the sources climb in met2.
    for strip in (source.strips[1], hold.strips[1]):
        strip_y = (strip[1] + strip[2]) / 2
        block.via(strip[0], strip_y, "met1", "met2")
        block.via(strip[0], rail_y, "met1", "met2")
        block.wire("met2", [(strip[0], strip_y), (strip[0], rail_y)])

    # CLEAR CHAIN
    block.wire("met2", [(0.9, clear_first.middle), (clear_first.input_x, clear_first.middle)])
    pad(block, "clear", 0.9, clear_first.middle, "met2")
    block.wire("met2", [(clear_first.output_x, clear_first.middle), (clear_second.input_x, clear_second.middle)])
    discharge_bar = switches.bars["bottom"]
    discharge_y = (discharge_bar[1] + discharge_bar[3]) / 2
    discharge_x = (discharge_bar[0] + discharge_bar[2]) / 2
    block.wire("met2", [(clear_second.output_x, clear_second.middle), (clear_second.output_x, discharge_y),
                        (discharge_x, discharge_y)])
    block.via(discharge_x, discharge_y, "met1", "met2")

    # WAKE CHAIN
    wake_x = wake_first.input_x
    block.wire("met2", [(wake_x, wake_first.middle), (wake_x, 1.0)])
    pad(block, "wake", wake_x, 1.0, "met2")
    block.wire("met2", [(wake_first.output_x, wake_first.middle), (wake_second.input_x, wake_second.middle)])
    channel_y = 7.3
    hold_bar = hold.bars["top"]
    hold_x = (hold_bar[0] + hold_bar[2]) / 2
    hold_y = (hold_bar[1] + hold_bar[3]) / 2
    enable_bar = switches.bars["top"]
    enable_x = (enable_bar[0] + enable_bar[2]) / 2
    enable_y = (enable_bar[1] + enable_bar[3]) / 2
    block.wire("met2", [(wake_second.output_x, wake_second.middle), (wake_second.output_x, channel_y),
                        (hold_x, channel_y), (hold_x, hold_y)])
    block.via(hold_x, hold_y, "met1", "met2")
    block.wire("met2", [(12.6, channel_y), (12.6, enable_y), (enable_x, enable_y)])
    block.via(enable_x, enable_y, "met1", "met2")

    # BIAS
    bias_bar = source.bars["top"]
    bias_y = (bias_bar[1] + bias_bar[3]) / 2
    block.via(8.0, bias_y, "met1", "met2")
    block.wire("met2", [(8.0, bias_y), (8.0, 8.0), (0.9, 8.0)])
    pad(block, "vbp", 0.9, 8.0, "met2")

    # RAMP NODE
    # The drains of the source and the hold switch meet in met1 under the pfet
    # row, because the source's own vdd strip climbs in met2 between them.
    ramp_y = 2.5
    source_ramp = source.strips[0]
    hold_ramp = hold.strips[0]
    level_y = (source_ramp[1] + source_ramp[2]) / 2
    block.via(switches.strips[0][0], ramp_y, "met1", "met2")
    block.via(source_ramp[0], level_y, "met1", "met2")
    block.wire("met2", [(switches.strips[0][0], ramp_y), (source_ramp[0], level_y)])
    under_y = p_y - 0.28
    block.wire("met1", [(source_ramp[0], source_ramp[1] + 0.1), (source_ramp[0], under_y),
                        (hold_ramp[0], under_y), (hold_ramp[0], hold_ramp[1] + 0.1)], 0.2)
    block.via(hold_ramp[0], level_y, "met1", "met2")
    riser_x, riser_y = 10.0, 8.4
    block.wire("met2", [(hold_ramp[0], level_y), (riser_x, level_y), (riser_x, riser_y)])
    block.via(riser_x, riser_y, "met2", "met4")

    # RAMP CAPACITOR
    # The MIM's met4 top plate is rg, 1.07 pF at 23 um square and 0.94 pF at 21.6 um.
    bottom, top = draw.mim(block, 1.0, 10.2, mim_size, mim_size)
    block.wire("met4", [(riser_x, riser_y), (riser_x, top[1] + 0.5)], 0.5)
    ground_x = bottom[2] - 0.4
    block.via(ground_x, draw.TAP_WIDTH / 2, "met1", "met2")
    ground_y = bottom[1] - 0.6
    block.box("met3", bottom[2] - 0.8, ground_y - 0.4, bottom[2], bottom[1] + 0.1)
    block.wire("met2", [(ground_x, draw.TAP_WIDTH / 2), (ground_x, ground_y)])
    block.via(ground_x, ground_y, "met2", "met3")
    block.port("met4", "rg", riser_x - 0.25, riser_y - 0.25, riser_x + 0.25, riser_y + 0.25)

    # SUPPLY PORTS
    pad(block, "vdd", 18.0, rail_y, "met1")
    pad(block, "vss", 20.0, draw.TAP_WIDTH / 2, "met1")
    return block


if __name__ == "__main__":
    draw.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_ramp.gds")
