import numpy as np

from bigilt import bank_model, fixed_step, measure, post

CODES = bank_model.CODES
START = 0.8e-9  # the kick's swing has settled by then


def code_frequency(path):
    """Oscillation frequency of one code's run, corrected for its fixed trapezoidal step."""
    wave = measure.read_wrdata(path)
    time = wave["time"]

    # The last interval may be short, because ngspice ends the run exactly at its stop time.
    stop = time[-2]
    step = fixed_step.step(time, START, stop)
    return measure.trapezoidal_corrected(fixed_step.frequency(time, wave["vo"], START, stop), step)


def remainder(folder, codes):
    """What the dispersion correction leaves at each code, from codes 0 and 127 at half the step.

    The remainder scales with the step squared, so the half-step run holds a quarter of it, and
    it is interpolated linearly in the code between the two ends of the bank.
    """
    ends = []
    for code in (0, CODES - 1):
        full = code_frequency(folder / f"code{code}.txt")
        half = code_frequency(folder / f"half{code}.txt")
        ends.append(4 / 3 * (half - full))
    return np.interp(codes, [0, CODES - 1], ends)


def main():
    folder = post.run_dir()
    codes = np.array(bank_model.MEASURED)
    measured = np.array([code_frequency(folder / f"code{code}.txt") for code in codes])
    measured = measured + remainder(folder, codes)
    model = bank_model.fit(codes, measured)

    # The steps come from the fitted table, which runs/bank_model.txt holds against every code.
    frequencies = model.table() / 1e6
    steps = frequencies[:-1] - frequencies[1:]
    post.emit("step_max_mhz", steps.max())
    post.emit("step_min_mhz", steps.min())
    post.emit("span_mhz", frequencies[0] - frequencies[-1])
    post.emit("fit_residual_mhz", np.abs(model.frequency(codes) - measured).max() / 1e6)
    for code in (0, 64, 127):
        post.emit(f"f_code{code}_mhz", measured[list(codes).index(code)] / 1e6)
    np.savetxt(folder / "frequencies.txt", frequencies, fmt="%.4f", header="MHz, code 0 to 127, capacitor model")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, bank_model.FitError) as error:
        post.fail(str(error))
