"""Output power of the drawn core, free-running at pwr 7 and at the code nearest 1.9 GHz."""

import os
import resource
from pathlib import Path

from bigilt import measure
from bigilt.post import corner_value, emit, fail, run_deck, run_dir

TARGET_HZ = 1.9e9
STEP = 20e-12
STOP = 16e-9
WINDOW = (6e-9, 16e-9)
LOAD_OHM = 200.0
ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def circuit(code, vdd, vpo):
    bits = [vdd if code >> bit & 1 else 0.0 for bit in range(7)]
    lines = [
        "xcore vdd 0 rfp rfn vb_po vb_inj xin xout fm f1 f2 f4 fi c6 c5 c4 c3 c2 c1 c0 po_tap core",
        "xbias vdd 0 en vbp vbn vb_po vb_inj bias_ok bias",
        "xcoil rfp rfn vpo coil lscale=1",
        f"rload rfp rfn {LOAD_OHM:g}",
        # The prescaler is not part of this bench; its tap gets a DC path only.
        "rtap po_tap 0 1meg",
        f"vdd vdd 0 {vdd}",
        f"vpo vpo 0 {vpo}",
        f"ven ens 0 {vdd}", "ren ens en 1k",
        f"vfoot foots 0 {vdd}", "rfm foots fm 1k", "rf1 foots f1 1k", "rf2 foots f2 1k", "rf4 foots f4 1k",
        "rfi fi 0 1k",
        "vx xs 0 0.6", "rxin xs xin 1k", "rxout xs xout 1k",
    ]
    for bit, level in enumerate(bits):
        lines += [f"vc{bit} c{bit}s 0 {level}", f"rc{bit} c{bit}s c{bit} 1k"]
    lines.append("ikick 0 rfp pwl(0 0 0.5n 0 0.55n 200u 0.65n 200u 0.7n 0)")
    return lines


def simulate(folder, code, vdd, vpo):
    name = f"code{code}"
    text = [f"bigilt core_power at code {code}",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{STDCELLS}"',
            f'.include "{ROOT / "build/netlist/bias.spice"}"',
            *circuit(code, vdd, vpo),
            # Fixed trapezoidal step, so frequencies of different runs compare. The extracted
            # netlist's coupling capacitors make Sparse 1.3 about 50 times slower than KLU here.
            ".option klu method=trap trtol=1000 reltol=1e-4",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save v(rfp) v(rfn)", f"tran {STEP:.3g} {STOP:.3g} 0 {STEP:.3g}",
            "let vo = v(rfp) - v(rfn)", f"wrdata {name}.txt vo", ".endc", ".end"]
    run_deck(folder, name, text)
    wave = measure.read_wrdata(folder / f"{name}.txt")
    frequency = measure.trapezoidal_corrected(measure.frequency(wave["time"], wave["vo"], *WINDOW), STEP)
    power = measure.mean_power(wave["time"], wave["vo"], LOAD_OHM, *WINDOW)
    print(f"code {code}: {frequency / 1e6:.2f} MHz, {measure.dbm(power):.2f} dBm", flush=True)
    return frequency, power


def predicted_code(low, high):
    """Code whose frequency is 1.9 GHz if 1/f^2 is linear in the code (tank C linear in it)."""
    slope = (high ** -2 - low ** -2) / 127
    code = (TARGET_HZ ** -2 - low ** -2) / slope
    return min(127, max(0, round(code)))


def main():
    folder = run_dir()
    vdd = corner_value("VDD")
    vpo = corner_value("VPO")
    runs = {}

    def run(code):
        if code not in runs:
            runs[code] = simulate(folder, code, vdd, vpo)
        return runs[code]

    # code search: both ends, the interpolated code, then its neighbour towards 1.9 GHz
    code = predicted_code(run(0)[0], run(127)[0])
    frequency = run(code)[0]
    neighbour = code + 1 if frequency > TARGET_HZ else code - 1
    if 0 <= neighbour <= 127:
        run(neighbour)
    best = min(runs, key=lambda c: abs(runs[c][0] - TARGET_HZ))
    if abs(best - code) > 1:
        raise measure.MeasureError(f"code {best} is nearer 1.9 GHz than the interpolated {code} and its neighbour")

    frequency, power = runs[best]
    emit("code", best)
    emit("f0_mhz", frequency / 1e6)
    emit("pout_dbm", measure.dbm(power))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
