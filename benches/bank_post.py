import numpy as np

from bigilt import fixed_step, measure, post

CODES = 128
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
    frequencies = np.array([code_frequency(folder / f"code{code}.txt") for code in range(CODES)])
    frequencies = (frequencies + remainder(folder, np.arange(CODES))) / 1e6
    steps = frequencies[:-1] - frequencies[1:]
    post.emit("step_max_mhz", steps.max())
    post.emit("step_min_mhz", steps.min())
    post.emit("span_mhz", frequencies[0] - frequencies[-1])
    post.emit("f_code0_mhz", frequencies[0])
    post.emit("f_code64_mhz", frequencies[64])
    post.emit("f_code127_mhz", frequencies[-1])
    np.savetxt(folder / "frequencies.txt", frequencies, fmt="%.4f", header="MHz, code 0 to 127")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        post.fail(str(error))
