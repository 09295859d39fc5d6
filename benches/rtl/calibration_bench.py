import json
import os
import random
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

from bigilt import calibration, logic_cases

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
F1 = 1.9e9
SETTLE = 16
NS = 1_000_000  # fs

# The controller's flops, preset at power-up; the reset synchroniser is handled on its own.
FLOPS = ("state", "timer", "quiet", "window", "last_total", "bit_index", "kept_code", "kept_count",
         "rejected_count", "measured", "have_kept", "have_rejected", "zero_trial", "rejected_nearer", "code_out",
         "ready_out", "po_cal", "po_ps", "rise_seen", "fall_seen")
COUNTER_FLOPS = ("window_sync", "count")

# Signals that key or the clocks move after ready without any flop changing
UNLATCHED = {"key", "po_on", "inj_on", "ref_div", "po_div", "edge_clock"}


def now():
    return get_sim_time("step")  # the bench's step is 1 fs


def typical_table():
    return logic_cases.read_table(CASES / "tuning_typical.txt")


def halves_of(table):
    return [logic_cases.half_period(f0) for f0 in table]


@dataclass
class Run:
    halves: list                    # po_div half period of every code, fs
    reference: int = logic_cases.half_period(F1)
    po_delay: int = 3 * NS + 137_000
    preset: int | None = None       # seed of random flops at power-up, en already high
    bias_delay: int = 2000 * NS     # bias_ok after en, or after the supply with en high
    burst: tuple | None = None      # (ref_div half period, fs from en while it runs)
    key_seed: int | None = None     # key toggled at random during calibration
    tail: tuple = (6, 700_000)      # ref_div edges and their half period after ref_ps_on falls
    premise: object = None          # what the case must set up, judged on the model's trials


@dataclass
class Window:
    code_time: int
    opened: int
    last_edge: int
    half: int
    closed: int | None = None


@dataclass
class Observed:
    codes: list = field(default_factory=list)      # (time, code) while ready is low
    late_codes: list = field(default_factory=list)  # code changes after ready
    windows: list = field(default_factory=list)
    key_misses: list = field(default_factory=list)
    calibrating: bool = False
    ready_time: int | None = None


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.cycles = int(dut.N.value.to_unsigned())
        self.wait = int(dut.WAIT.value.to_unsigned())
        self.checks = []
        self.path = Path(os.environ["RTL_CHECKS"])

    # RESULTS
    def check(self, case, name, ok, detail=""):
        self.checks.append({"case": case, "check": name, "ok": bool(ok), "detail": str(detail)})
        if not ok:
            self.dut._log.warning("%s: %s failed: %s", case, name, detail)

    def finish(self, case):
        with open(self.path, "a") as stream:
            for entry in self.checks:
                stream.write(json.dumps(entry) + "\n")
            stream.write(json.dumps({"case": case, "done": True}) + "\n")
        self.checks = []

    # POWER
    async def power_off(self):
        dut = self.dut
        dut.ref_half.value = 0
        dut.tail_edges.value = 0
        dut.en.value = 0
        dut.bias_ok.value = 0
        dut.key.value = 0
        await Timer(200, unit="ns")

    def preset_flops(self, seed):
        """Every flop at random, ready high on odd seeds. The reset synchroniser comes up either
        released or unknown, because the simulator clears a flop only on an edge of its reset.
        """
        generator = random.Random(seed)
        ctrl = self.dut.ctrl
        for name in FLOPS:
            handle = getattr(ctrl, name)
            handle.value = generator.getrandbits(len(handle))
        ctrl.ready_out.value = seed % 2
        for counter in (ctrl.rise_counter, ctrl.fall_counter):
            for name in COUNTER_FLOPS:
                handle = getattr(counter, name)
                handle.value = generator.getrandbits(len(handle))
        ctrl.reset_sync.value = LogicArray("11") if generator.random() < 0.5 else LogicArray("XX")

    def outputs(self):
        dut = self.dut
        return {name: str(getattr(dut, name).value) for name in
                ("code", "ready", "po_on", "inj_on", "po_ps_on", "ref_ps_on")}

    def state(self):
        """Every signal of the controller but those that key and the clocks move."""
        values = {}

        def collect(scope, prefix):
            for handle in scope:
                name = handle._name
                if name.isupper() or name in UNLATCHED:
                    continue
                if name in ("rise_counter", "fall_counter"):
                    collect(handle, name + ".")
                else:
                    values[prefix + name] = str(handle.value)

        collect(self.dut.ctrl, "")
        return values

    # MONITORS
    async def watch_codes(self, run, observed):
        dut = self.dut
        while True:
            await dut.code.value_change
            value = dut.code.value
            code = value.to_unsigned() if value.is_resolvable else None
            if code is not None:
                dut.po_half.value = run.halves[code]
            changed = now()
            await ReadOnly()
            if str(dut.ready.value) == "1":
                observed.late_codes.append((changed, code))
            else:
                observed.codes.append((changed, code))
                observed.calibrating = True

    async def watch_windows(self, observed):
        dut = self.dut
        while True:
            await RisingEdge(dut.ctrl.window)
            opened = now()
            await ReadOnly()
            code_time = observed.codes[-1][0] if observed.codes else -1
            window = Window(code_time, opened, int(dut.po_last_edge.value.to_unsigned()),
                            int(dut.po_half.value.to_unsigned()))
            observed.windows.append(window)
            await FallingEdge(dut.ctrl.window)
            window.closed = now()

    async def watch_key(self, signal, observed):
        dut = self.dut
        while True:
            await signal.value_change
            await ReadOnly()
            ready, key = str(dut.ready.value), str(dut.key.value)
            po_on, inj_on = str(dut.po_on.value), str(dut.inj_on.value)
            if ready == "1":
                ok = po_on == key and inj_on == key
            else:
                ok = inj_on == "0" and (po_on == "1" or not observed.calibrating)
            if not ok:
                observed.key_misses.append(f"{now()} fs: ready {ready} key {key} po_on {po_on} inj_on {inj_on}")

    def watch(self, run, observed):
        dut = self.dut
        watchers = [self.watch_codes(run, observed), self.watch_windows(observed)]
        watchers += [self.watch_key(signal, observed) for signal in (dut.key, dut.po_on, dut.inj_on, dut.ready)]
        return [cocotb.start_soon(watcher) for watcher in watchers]

    async def toggle_key(self, seed):
        generator = random.Random(seed)
        while True:
            await Timer(generator.randint(300, 4000), unit="ns")
            self.dut.key.value = 1 - int(str(self.dut.key.value) == "1")

    # CALIBRATION
    async def calibrate(self, case, run):
        dut = self.dut
        await self.power_off()
        observed = Observed()
        dut.po_delay.value = run.po_delay
        dut.po_half.value = run.halves[0]
        expected = {"code": "0000000", "ready": "0", "po_on": "0", "inj_on": "0", "po_ps_on": "0",
                    "ref_ps_on": "1"}

        # Power-up
        settled = now()
        if run.preset is not None:
            dut.bias_ok.value = Logic("X")
            dut.en.value = 1
            self.preset_flops(run.preset)
            await Timer(1, unit="ns")
            dut.bias_ok.value = 0
            await Timer(1, unit="ns")
            await ReadOnly()
            seen = self.outputs()
            self.check(case, "outputs in reset", seen == expected, seen)
            await Timer(1, unit="ns")
            tasks = self.watch(run, observed)
            dut.ref_half.value = run.reference
            settled = now()
            await Timer(run.bias_delay, unit="fs")
            dut.bias_ok.value = 1
            released = int(dut.ref_rises.value.to_unsigned())
        else:
            dut.en.value = 1
            if run.burst is not None:
                dut.ref_half.value = run.burst[0]
            else:
                dut.ref_half.value = run.reference
            await Timer(1, unit="ns")
            await ReadOnly()
            seen = self.outputs()
            self.check(case, "outputs in reset", seen == expected, seen)
            await Timer(1, unit="ns")
            tasks = self.watch(run, observed)
            await Timer(run.bias_delay - NS, unit="fs")
            dut.bias_ok.value = 1
            released = int(dut.ref_rises.value.to_unsigned())
            if run.burst is not None:
                remaining = run.burst[1] - run.bias_delay - 2 * NS
                if remaining > 0:
                    await Timer(remaining, unit="fs")
                dut.ref_half.value = run.reference
                settled = now()
        dut.tail_half.value = run.tail[1]
        dut.tail_edges.value = run.tail[0]
        if run.key_seed is not None:
            tasks.append(cocotb.start_soon(self.toggle_key(run.key_seed)))

        # Search
        period = 2 * run.reference
        cycles = self.wait + 9 * (self.cycles + SETTLE + 40)
        limit = cycles * period * 3 // 2
        if run.burst is not None:
            limit += run.burst[1]
        result = await First(RisingEdge(dut.ready), Timer(limit, unit="fs"))
        if not isinstance(result, RisingEdge) or str(dut.ready.value) != "1":
            self.check(case, "ready rises", False, f"not within {limit / 1e9:.1f} us")
            for task in tasks:
                task.cancel()
            return None
        observed.ready_time = now()
        await ReadOnly()
        before = self.state()
        final = self.outputs()
        rises = int(dut.ref_rises.value.to_unsigned())
        self.check(case, "ready rises", True)
        # The trim bench's calibration time counts these cycles.
        used, bound = rises - released, calibration.cycles_to_ready(len(observed.windows), self.cycles, self.wait)
        self.check(case, "ref_div cycles from bias_ok to ready within the calibration model's",
                   used <= bound, f"{used} cycles against {bound}")
        self.check(case, "prescalers off after ready",
                   final["po_ps_on"] == "0" and final["ref_ps_on"] == "0", final)
        for task in tasks[6:]:
            task.cancel()
        tasks = tasks[:6]

        # After ready: the prescaler's last edges, then key
        await Timer(run.tail[0] * run.tail[1] + 2 * period + 10 * NS, unit="fs")
        for level in (1, 0, 1, 0):
            dut.key.value = level
            await Timer(40, unit="ns")
        await ReadOnly()
        after = self.state()
        tail = int(dut.ref_rises.value.to_unsigned()) - rises
        changed = {name: (before[name], after.get(name)) for name in before if after.get(name) != before[name]}
        self.check(case, "ref_div edges after ready change no state", tail >= 2 and not changed,
                   f"{tail} rising edges after ready; changed {changed}")
        moved = [entry for entry in observed.late_codes if entry[0] != observed.ready_time]
        self.check(case, "code and ready held after ready",
                   not moved and str(dut.ready.value) == "1" and self.outputs()["code"] == final["code"],
                   f"code changes after ready {observed.late_codes}")
        self.check(case, "po_on and inj_on follow key only after ready", not observed.key_misses,
                   "; ".join(observed.key_misses[:4]))
        for task in tasks:
            task.cancel()
        return self.judge(case, run, observed, final, settled)

    def judge(self, case, run, observed, final, settled):
        period = 2 * run.reference
        trials = [code for _, code in observed.codes]
        windows = observed.windows

        # Each window opens SETTLE cycles after its code and lasts N cycles
        timing = [f"window {index}: code at {window.code_time}, opened {window.opened}, closed {window.closed}"
                  for index, window in enumerate(windows)
                  if window.opened - window.code_time != SETTLE * period
                  or window.closed is None or window.closed - window.opened != self.cycles * period]
        self.check(case, "window timing", len(windows) == len(trials) and not timing,
                   f"{len(windows)} windows, {len(trials)} codes; " + "; ".join(timing[:3]))
        self.check(case, "windows open after the reference settles",
                   bool(windows) and windows[0].code_time >= settled,
                   f"first code at {windows[0].code_time if windows else None} fs, reference settled {settled} fs")

        phases, unclear = [], []
        for index, window in enumerate(windows):
            first = window.last_edge + window.half
            closed = window.opened + self.cycles * period
            try:
                _, ambiguous = logic_cases.window_edges(window.opened, closed, first, window.half)
                phases.append(logic_cases.window_phase(window.opened, first, window.half))
            except logic_cases.CaseError as error:
                unclear.append(f"window {index}: {error}")
                continue
            if ambiguous or window.last_edge <= window.code_time:
                unclear.append(f"window {index}: a po_div edge on its end or no edge since its code")
        self.check(case, "every window's edges are clear of its ends", not unclear, "; ".join(unclear))

        f0 = [logic_cases.frequency(half) for half in run.halves]
        f1 = logic_cases.frequency(run.reference)
        try:
            model = calibration.search(f0, f1, self.cycles, phases, calibration.OFFSET)
        except calibration.CalibrationError as error:
            self.check(case, "model search", False, error)
            return None
        code = int(final["code"], 2) if "x" not in final["code"].lower() else None
        self.check(case, "trial codes", trials == [trial[0] for trial in model.trials],
                   f"controller {trials}, model {model.trials}")
        self.check(case, "window count", len(windows) == model.windows,
                   f"controller {len(windows)}, model {model.windows}")
        self.check(case, "final code", code == model.code, f"controller {code}, model {model.code}")
        if run.premise is not None:
            ok, detail = run.premise(model, self.cycles)
            self.check(case, "case premise", ok, detail)
        return model


# PREMISES
def final_pair(model, cycles):
    """Counts of the last kept and last rejected trials, as offsets from 2N + OFFSET."""
    target = calibration.target(cycles, calibration.OFFSET)
    kept = [count for code, count, keep in model.trials if keep]
    rejected = [count for code, count, keep in model.trials if not keep]
    return (kept[-1] - target if kept else None), (rejected[-1] - target if rejected else None)


def pair_premise(kept_offset, rejected_offset):
    def premise(model, cycles):
        pair = final_pair(model, cycles)
        return pair == (kept_offset, rejected_offset), f"kept and rejected counts from the target {pair}"
    return premise


def odd_premise(model, cycles):
    odd = [(code, count) for code, count, _ in model.trials if count % 2]
    return bool(odd), f"odd totals {odd}"
