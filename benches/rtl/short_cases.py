import random

import cocotb

from bigilt import calibration, logic_cases
from calibration_bench import F1, NS, Bench, Run, first_count_run, halves_of, odd_premise, pair_premise, typical_table

REFERENCE = logic_cases.half_period(F1)


def counted(cycles, code, kept_offset, rejected_offset):
    """Half periods whose counts step by one edge a code, kept_offset above 2N + OFFSET at code and
    rejected_offset from 2N + OFFSET at code + 1, held one edge inside the controller's band.
    """
    target = calibration.target(cycles, calibration.OFFSET)
    lowest, highest = calibration.count_bounds(cycles)
    halves = []
    for index in range(logic_cases.CODES):
        if index <= code:
            count = target + kept_offset + (code - index)
        else:
            count = target + rejected_offset - (index - code - 1)
        count = min(highest - 1, max(lowest + 1, count))
        halves.append(logic_cases.counted_half(REFERENCE, cycles, count))
    return halves


def model_run(seed, **options):
    generator = random.Random(seed)
    table = logic_cases.model_table(typical_table(), seed)
    f1 = generator.uniform(table[120], table[5])
    return Run(halves=halves_of(table), reference=logic_cases.half_period(f1),
               po_delay=generator.randint(1, 20 * NS), key_seed=seed, **options)


async def calibrate(dut, case, run):
    bench = Bench(dut)
    await bench.calibrate(case, run)
    bench.finish(case)


# PAIRS AND TIES
PAIRS = {
    "tie_37": (37, 1, -1),
    "tie_code_0": (0, 1, -1),
    "kept_nearer_90": (90, 1, -2),
    "rejected_nearer_90": (90, 2, -1),
    "kept_nearer_12": (12, 2, -3),
    "rejected_nearer_12": (12, 3, -2),
    "code_0_below_target": (0, -1, -3),
    "code_1_from_window_8": (0, 3, -1),
}


@cocotb.test()
@cocotb.parametrize(case=list(PAIRS))
async def pair(dut, case):
    code, kept, rejected = PAIRS[case]
    cycles = int(dut.N.value.to_unsigned())
    run = Run(halves=counted(cycles, code, kept, rejected), reference=REFERENCE, key_seed=code,
              premise=pair_premise(kept, rejected))
    await calibrate(dut, case, run)


@cocotb.test()
async def every_bit_kept(dut):
    cycles = int(dut.N.value.to_unsigned())
    run = Run(halves=counted(cycles, 127, 5, 0), reference=REFERENCE,
              premise=lambda model, _: (model.code == 127 and model.windows == 7, f"model {model.code}"))
    await calibrate(dut, "every_bit_kept", run)


# COUNT BAND
# 109 to 148 edges at N = 64
@cocotb.test()
@cocotb.parametrize(count=[109, 148, 108, 149])
async def first_count(dut, count):
    cycles = int(dut.N.value.to_unsigned())
    await calibrate(dut, f"first_count_{count}", first_count_run(cycles, count, key_seed=count))


# ODD TOTALS
@cocotb.test()
@cocotb.parametrize(seed=[1, 2, 3, 4, 5, 6])
async def odd_totals(dut, seed):
    """2N + OFFSET + 1/2 edges at code 57: the window's phase decides between one above the target, kept, and the target."""
    cycles = int(dut.N.value.to_unsigned())
    generator = random.Random(seed)
    run = Run(halves=counted(cycles, 57, 0.5, -0.5), reference=REFERENCE,
              po_delay=generator.randint(1, 20 * NS), premise=odd_premise)
    await calibrate(dut, f"odd_totals_{seed}", run)


# MODEL TABLES
@cocotb.test()
@cocotb.parametrize(seed=list(range(1, 13)))
async def model_table(dut, seed):
    await calibrate(dut, f"model_table_{seed}", model_run(seed))


# POWER-UP WITH RANDOM FLOPS
@cocotb.test()
@cocotb.parametrize(seed=[1, 2, 3, 4, 5, 6])
async def random_power_up(dut, seed):
    """en high from the start, bias_ok low and then rising, every flop at random (ready on odd seeds)."""
    await calibrate(dut, f"random_power_up_{seed}", model_run(100 + seed, preset=seed, bias_delay=3000 * NS))
