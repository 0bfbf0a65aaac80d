"""wake: the first conversions after a supply ramp and after a power-down entered mid-conversion."""

import math
import sys

from converter import BenchError, Corner, PERIOD, clock, codes_at, converter_deck, read_time
from held_sample import full_scale

RAMP = 0.5e-6
RESET_RELEASE = 0.6e-6
PD_RELEASE = 1e-6
# the middle of code 716, since a code covers one LSB above its own transition (floor, not round)
OFFSET_CODES = 204.5
LSB_COUNT = 1024


def main():
    corner = Corner()
    scale = full_scale(corner)
    lsb = 2 * scale / LSB_COUNT
    volts = OFFSET_CODES * lsb
    expected = math.floor(volts / lsb) + LSB_COUNT // 2

    # from the supply ramp: pd falls at 1 us, the first start 1 us later, then two settled conversions
    first = [edge * PERIOD for edge in (32, 48, 64)]

    # a conversion cut short: pd rises during tracking and the clock stops; pd falls again, the clock comes
    # back two cycles before the restart, and the restart is seen 0.25 us after pd fell
    aborted = 80 * PERIOD
    pd_rise = aborted + 2.5 * PERIOD
    restart = 96 * PERIOD
    pd_fall = restart - 0.25e-6
    clock_stop = (pd_rise + PERIOD / 2, restart - 2 * PERIOD - PERIOD / 4)

    starts = first + [aborted, restart]
    reads = [read_time(edge) for edge in first + [restart]]
    end = reads[-1] + PERIOD
    power_down = [(0.0, 1), (PD_RELEASE, 0), (pd_rise, 1), (pd_fall, 0)]
    deck = converter_deck(corner, end, [(0.0, volts)], starts, clock(end, [clock_stop]), reset=RESET_RELEASE,
                          power_down=power_down, supply_ramp=RAMP, reads=reads)
    # done of the cut conversion, if it went on, would come about 13 cycles after the clock restarts, so the
    # window runs from after the last settled done to half a cycle before the restarted conversion's own done
    done_window = (aborted + PERIOD / 2, restart + 14.5 * PERIOD)
    deck = deck.replace(".endc", f"meas tran done_while_aborted max v(done) from={done_window[0]:.6g} "
                        f"to={done_window[1]:.6g}\n.endc")
    codes, extra = codes_at(corner, "wake", deck, reads, ["done_while_aborted"])
    stray = extra["done_while_aborted"]

    settled = codes[2]
    print(f"full_scale_v = {scale:.6g}")
    print(f"expected_code = {expected}")
    for name, code in zip(("wake_code", "settled_code_1", "settled_code_2", "fast_wake_code"), codes):
        print(f"{name} = {code}")
    print(f"wake_error_lsb = {abs(codes[0] - settled)}")
    print(f"fast_wake_error_lsb = {abs(codes[3] - settled)}")
    print(f"settled_error_lsb = {abs(settled - expected)}")
    print(f"settled_spread_lsb = {abs(codes[1] - codes[2])}")
    print(f"aborted_done = {int(stray > corner.vdd / 2)}")
    print(f"cosim_reruns = {sum(corner.reruns.values())}")
    print(f"deck_minutes = {corner.minutes['wake']:.3g}")
    print(f"full_scale_minutes = {corner.minutes['held_sample']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
