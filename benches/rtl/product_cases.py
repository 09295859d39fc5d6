import cocotb

from bigilt import calibration, logic_cases
from calibration_bench import CASES, F1, NS, Bench, Run, halves_of, pair_premise, typical_table

REFERENCE = logic_cases.half_period(F1)


async def calibrate(dut, case, run):
    bench = Bench(dut)
    await bench.calibrate(case, run)
    bench.finish(case)


def corner(name):
    return halves_of(logic_cases.read_table(CASES / f"tuning_{name}.txt"))


# EARLY REF_DIV
@cocotb.test()
async def burst_150mhz(dut):
    """ref_div at 150 MHz for 9.5 us from en, bias_ok at 2 us."""
    run = Run(halves=corner("typical"), burst=(logic_cases.half_period(32 * 150e6), 9500 * NS), key_seed=1)
    await calibrate(dut, "burst_150mhz", run)


@cocotb.test()
async def burst_94mhz(dut):
    """ref_div at 94 MHz for 5 us from en."""
    run = Run(halves=corner("slow_cold"), burst=(logic_cases.half_period(32 * 94e6), 5000 * NS), key_seed=2)
    await calibrate(dut, "burst_94mhz", run)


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
    cycles = int(dut.N.value.to_unsigned())
    halves = corner("typical")
    halves[62] = logic_cases.counted_half(REFERENCE, cycles, calibration.target(cycles, calibration.OFFSET) + kept)
    halves[63] = logic_cases.counted_half(REFERENCE, cycles, calibration.target(cycles, calibration.OFFSET) + rejected)
    await calibrate(dut, case, Run(halves=halves, premise=pair_premise(kept, rejected)))


@cocotb.test()
async def random_power_up(dut):
    run = Run(halves=corner("fast_hot"), preset=7, bias_delay=4000 * NS, key_seed=4)
    await calibrate(dut, "random_power_up", run)
