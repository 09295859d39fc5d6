import cocotb

from bigilt import calibration, logic_cases
from calibration_bench import (CASES, F1, NS, Bench, Run, first_count_run, halves_of, pair_premise,
                               typical_table)

REFERENCE = logic_cases.half_period(F1)


async def calibrate(dut, case, run):
    bench = Bench(dut)
    await bench.calibrate(case, run)
    bench.finish(case)


def corner(name):
    return halves_of(logic_cases.read_table(CASES / f"tuning_{name}.txt"))


def cycles(dut):
    return int(dut.N.value.to_unsigned())


# EARLY REF_DIV
@cocotb.test()
async def burst_150mhz(dut):
    """ref_div at 150 MHz for 9.5 us from ref_ok, which rises 0.5 us before bias_ok."""
    run = Run(halves=corner("typical"), burst=(logic_cases.half_period(32 * 150e6), 9500 * NS),
              reference_delay=-500 * NS, key_seed=1)
    await calibrate(dut, "burst_150mhz", run)


@cocotb.test()
async def burst_94mhz(dut):
    """ref_div at 94 MHz for 5 us from ref_ok."""
    run = Run(halves=corner("slow_cold"), burst=(logic_cases.half_period(32 * 94e6), 5000 * NS), key_seed=2)
    await calibrate(dut, "burst_94mhz", run)


# RECORDED POWER-UP
# bias_ok, ref_ok and the first 64 ref_div edges after it as the controller's bridges saw them in
# make power-up-record at a 5 ps step, then the steady reference
POWER_UPS = [f"{corner_name}_{start}" for corner_name in ("typical", "slow_cold", "fast_hot")
             for start in ("ramp", "enable")]


@cocotb.test()
@cocotb.parametrize(name=POWER_UPS)
async def recorded_power_up(dut, name):
    bias_ok, edges = logic_cases.read_power_up(CASES / f"power_up_{name}.txt")
    run = Run(halves=corner(name.rsplit("_", 1)[0]), reference_delay=-bias_ok, replay=edges, key_seed=10)
    await calibrate(dut, f"recorded_power_up_{name}", run)


# REFERENCE AMPLITUDE
@cocotb.test()
async def reference_late(dut):
    """ref_ok 8 us after bias_ok; no ref_div edge may come before it."""
    run = Run(halves=corner("typical"), reference_delay=8000 * NS, pwr=6, key_seed=5)
    await calibrate(dut, "reference_late", run)


@cocotb.test()
async def reference_dropout(dut):
    """ref_ok low for 2 us inside the second window, then a new search from reset."""
    run = Run(halves=corner("fast_hot"), dropout=(80_000 * NS, 2000 * NS), pwr=2, key_seed=6)
    await calibrate(dut, "reference_dropout", run)


# POWER CODE
@cocotb.test()
async def pwr_moved(dut):
    """pwr moved at random through the calibration, after ready and in the error state."""
    run = Run(halves=corner("slow_cold"), pwr=3, pwr_seed=7, key_seed=7)
    await calibrate(dut, "pwr_moved", run)


# COUNT BAND
# The calibration model's lowest and highest legitimate counts, 0.868 and 1.153 of 2N, and the
# counts just outside 0.85 to 1.16 of 2N
@cocotb.test()
@cocotb.parametrize(count=[3298, 4382, 3229, 4409])
async def first_count(dut, count):
    await calibrate(dut, f"first_count_{count}", first_count_run(cycles(dut), count, pwr=7))


# PO_DIV FAULTS
@cocotb.test()
async def po_div_silent(dut):
    """A PO that never starts: the first window counts 0."""
    await calibrate(dut, "po_div_silent", Run(halves=[0] * logic_cases.CODES, pwr=1, key_seed=8))


STOPS = {"po_div_stop_60pct_window_0": (0, 0.60), "po_div_stop_97pct_window_3": (3, 0.97)}


@cocotb.test()
@cocotb.parametrize(case=list(STOPS))
async def po_div_stop(dut, case):
    """po_div stops inside a window and leaves its counters' synchronisers high."""
    window, fraction = STOPS[case]
    delay = round(fraction * cycles(dut) * 2 * REFERENCE)
    await calibrate(dut, case, Run(halves=corner("typical"), stop=(window, delay), key_seed=9))


@cocotb.test()
async def drain_never_ends(dut):
    """po_div stops 1 ns after the third window closes, before either synchroniser has seen it."""
    delay = cycles(dut) * 2 * REFERENCE + NS
    await calibrate(dut, "drain_never_ends", Run(halves=corner("typical"), stop=(2, delay)))


# BANK TABLES
@cocotb.test()
@cocotb.parametrize(name=["typical", "slow_cold", "fast_hot"])
async def corner_table(dut, name):
    await calibrate(dut, f"corner_{name}", Run(halves=corner(name), key_seed=3, po_delay=5 * NS + 4321))


@cocotb.test()
@cocotb.parametrize(name=["cross_ss_coil_low", "cross_ff_coil_high"])
async def crossing_table(dut, name):
    row = logic_cases.read_crossings(CASES / "tuning_crossings.txt")[name]
    table = logic_cases.crossing_table(typical_table(), row)
    await calibrate(dut, name, Run(halves=halves_of(table), po_delay=7 * NS + 999))


# PAIRS ON THE TYPICAL TABLE
PAIRS = {"tie_62": (2, -2), "kept_nearer_62": (2, -3), "rejected_nearer_62": (3, -2)}


@cocotb.test()
@cocotb.parametrize(case=list(PAIRS))
async def typical_pair(dut, case):
    """Codes 62 and 63 moved to whole counts either side of 2N + OFFSET; f1 lies between them."""
    kept, rejected = PAIRS[case]
    target = calibration.target(cycles(dut), calibration.OFFSET)
    halves = corner("typical")
    halves[62] = logic_cases.counted_half(REFERENCE, cycles(dut), target + kept)
    halves[63] = logic_cases.counted_half(REFERENCE, cycles(dut), target + rejected)
    await calibrate(dut, case, Run(halves=halves, premise=pair_premise(kept, rejected)))


@cocotb.test()
async def random_power_up(dut):
    run = Run(halves=corner("fast_hot"), preset=7, bias_delay=4000 * NS, key_seed=4)
    await calibrate(dut, "random_power_up", run)
