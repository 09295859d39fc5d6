"""Bank codes from their own operating point against a long dwell in one sweep (design review R5)."""

import os
import resource
import subprocess

from bigilt import measure, post

CODES = [1, 2, 3, 4, 7, 8, 15, 16, 31, 32, *range(56, 73)]
SHORT_RUN = 8e-9
SHORT_WINDOW = (4e-9, 8e-9)
DWELL = 60e-9
DWELL_WINDOW = 5e-9
EDGE = 50e-12


def fixture(vdd, vpo, code_sources):
    return ["xcore vdd 0 rfp rfn vb_po vb_inj xin xout fm f1 f2 f4 fi c6 c5 c4 c3 c2 c1 c0 po_tap core",
            "xbias vdd 0 en vbp vbn vb_po vb_inj bias", "xps vdd 0 ps_on po_tap po_div prescaler",
            "xcoil rfp rfn vpo coil lscale=1", "rload rfp rfn 200", "cdiv po_div 0 5f",
            f"vdd vdd 0 {vdd}", f"vpo vpo 0 {vpo}", f"ven ens 0 {vdd}", "ren ens en 1k",
            "vps pss 0 0", "rps pss ps_on 1k",
            f"vfoot foots 0 {vdd}", *[f"rf{name} foots f{name} 1k" for name in ("m", "1", "2", "4")],
            "rfi fi 0 1k", "vx xs 0 0.6", "rxin xs xin 1k", "rxout xs xout 1k",
            *code_sources, "ikick 0 rfp pwl(0 0 0.5n 0 0.55n 200u 0.65n 200u 0.7n 0)"]


def run(folder, name, body, stop):
    text = [f"bigilt {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body, ".option method=trap reltol=1e-4",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(rfp) v(rfn)",
            f"tran 25p {stop:.6g}", "let vo = v(rfp) - v(rfn)", f"wrdata {name}.txt vo", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(text) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / f"{name}.txt").exists():
        raise measure.MeasureError(f"ngspice run {name} failed")
    return measure.read_wrdata(folder / f"{name}.txt")


def fixed_code(vdd, code):
    return [f"vc{bit} c{bit}s 0 {vdd * ((code >> bit) & 1)}\nrc{bit} c{bit}s c{bit} 1k" for bit in range(7)]


def swept_codes(vdd):
    lines = []
    for bit in range(7):
        points, level = ["0 0"], 0.0
        for step, code in enumerate(CODES):
            new = vdd * ((code >> bit) & 1)
            points += [f"{step * DWELL:.6g} {level}", f"{step * DWELL + EDGE:.6g} {new}"]
            level = new
        lines.append(f"vc{bit} c{bit}s 0 pwl({' '.join(points)})\nrc{bit} c{bit}s c{bit} 1k")
    return lines


def main():
    folder = post.run_dir()
    vdd, vpo = post.corner_value("VDD"), post.corner_value("VPO")
    short = {}
    for code in CODES:
        wave = run(folder, f"code{code}", fixture(vdd, vpo, fixed_code(vdd, code)), SHORT_RUN)
        short[code] = measure.frequency(wave["time"], wave["vo"], *SHORT_WINDOW) / 1e6
    wave = run(folder, "dwell", fixture(vdd, vpo, swept_codes(vdd)), len(CODES) * DWELL)
    worst = 0.0
    print("# code  own operating point (MHz)  long dwell (MHz)  difference (MHz)")
    for step, code in enumerate(CODES):
        end = (step + 1) * DWELL
        dwell = measure.frequency(wave["time"], wave["vo"], end - DWELL_WINDOW, end) / 1e6
        print(f"# {code:4d}  {short[code]:12.3f}  {dwell:12.3f}  {short[code] - dwell:+8.3f}", flush=True)
        worst = max(worst, abs(short[code] - dwell))
    steps = [(a, b) for a, b in zip(CODES, CODES[1:]) if b == a + 1]
    step_worst = max(abs((short[a] - short[b]) - (dwell_at(wave, CODES.index(a)) - dwell_at(wave, CODES.index(b))))
                     for a, b in steps)
    post.emit("worst_difference_mhz", worst)
    post.emit("worst_step_difference_mhz", step_worst)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.emit("cpu_s", used.ru_utime + used.ru_stime)


def dwell_at(wave, step):
    end = (step + 1) * DWELL
    return measure.frequency(wave["time"], wave["vo"], end - DWELL_WINDOW, end) / 1e6


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        post.fail(str(error))
