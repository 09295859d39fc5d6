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


def main():
    folder = post.run_dir()
    frequencies = np.array([code_frequency(folder / f"code{code}.txt") for code in range(CODES)]) / 1e6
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
