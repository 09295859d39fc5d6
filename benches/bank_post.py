import numpy as np

from bigilt import measure, post

CODES = 128
WINDOW = (4e-9, 8e-9)


def main():
    folder = post.run_dir()
    frequencies = []
    for code in range(CODES):
        wave = measure.read_wrdata(folder / f"code{code}.txt")
        frequencies.append(measure.frequency(wave["time"], wave["vo"], *WINDOW))
    frequencies = np.array(frequencies) / 1e6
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
