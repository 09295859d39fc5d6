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
         "pwr_out", "ready_out", "error_out", "po_cal", "po_ps", "rise_seen", "fall_seen")
COUNTER_FLOPS = ("window_sync", "count")
OUTPUTS = ("code", "ready", "error", "po_on", "inj_on", "po_ps_on", "ref_ps_on", "pwr_held")
IN_RESET = {"code": "0000000", "ready": "0", "error": "0", "po_on": "0", "inj_on": "0", "po_ps_on": "0",
            "ref_ps_on": "0", "pwr_held": "000"}

# Signals that key, pwr or the clocks move after the search ends without any flop changing
UNLATCHED = {"key", "pwr", "po_on", "inj_on", "ref_div", "po_div", "edge_clock"}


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
    reference_delay: int = 500 * NS  # ref_ok after bias_ok, negative for before
    burst: tuple | None = None      # (ref_div half period, fs from ref_ok while it runs)
    replay: list | None = None      # recorded (fs from ref_ok, level) of ref_div, driven before the steady clock
    key_seed: int | None = None     # key toggled at random during calibration
    pwr: int = 5
    pwr_seed: int | None = None     # pwr moved at random during calibration
    stop: tuple | None = None       # (window, fs after it opens) at which po_div stops for good
    dropout: tuple | None = None    # (fs after ref_ok, fs) that ref_ok falls for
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
    pwr_changes: list = field(default_factory=list)  # (time, pwr_held, po_ps_on)
    end_time: int | None = None

    def restart(self):
        self.codes.clear()
        self.windows.clear()
        self.pwr_changes.clear()


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.cycles = int(dut.N.value.to_unsigned())
        self.wait = int(dut.WAIT.value.to_unsigned())
        self.drain = int(dut.ctrl.DRAIN.value)
        self.bounds = int(dut.ctrl.COUNT_MIN.value), int(dut.ctrl.COUNT_MAX.value)
        self.pwr_moves = 0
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
        dut.po_stopped.value = 0
        dut.en.value = 0
        dut.bias_ok.value = 0
        dut.ref_ok.value = 0
        dut.key.value = 0
        await Timer(200, unit="ns")
        dut.ref_rises.value = 0
        dut.po_edges.value = 0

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
        return {name: str(getattr(self.dut, name).value) for name in OUTPUTS}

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
        """Before ready the PO follows its prescaler's enable whatever key does, and injection is off."""
        dut = self.dut
        while True:
            await signal.value_change
            await ReadOnly()
            ready, key = str(dut.ready.value), str(dut.key.value)
            po_on, inj_on, po_ps_on = str(dut.po_on.value), str(dut.inj_on.value), str(dut.po_ps_on.value)
            if ready == "1":
                ok = po_on == key and inj_on == key
            else:
                ok = inj_on == "0" and po_on == po_ps_on
            if not ok:
                observed.key_misses.append(f"{now()} fs: ready {ready} key {key} po_on {po_on} inj_on {inj_on}")

    async def watch_pwr(self, observed):
        dut = self.dut
        while True:
            await dut.pwr_held.value_change
            changed = now()
            await ReadOnly()
            observed.pwr_changes.append((changed, str(dut.pwr_held.value), str(dut.po_ps_on.value)))

    def watch(self, run, observed):
        dut = self.dut
        watchers = [self.watch_codes(run, observed), self.watch_windows(observed), self.watch_pwr(observed)]
        watchers += [self.watch_key(signal, observed) for signal in (dut.key, dut.po_on, dut.inj_on, dut.ready)]
        return [cocotb.start_soon(watcher) for watcher in watchers]

    async def toggle_key(self, seed):
        generator = random.Random(seed)
        while True:
            await Timer(generator.randint(300, 4000), unit="ns")
            self.dut.key.value = 1 - int(str(self.dut.key.value) == "1")

    async def move_pwr(self, seed):
        """pwr at random from shortly after the PO turns on for calibration."""
        generator = random.Random(seed)
        await RisingEdge(self.dut.po_ps_on)
        while True:
            await Timer(generator.randint(100, 3000), unit="ns")
            self.dut.pwr.value = generator.randrange(8)
            self.pwr_moves += 1

    async def stop_po_div(self, window, delay):
        for _ in range(window + 1):
            await RisingEdge(self.dut.ctrl.window)
        await Timer(delay, unit="fs")
        self.dut.po_stopped.value = 1

    def stimuli(self, run):
        stimuli = []
        if run.key_seed is not None:
            stimuli.append(self.toggle_key(run.key_seed))
        if run.pwr_seed is not None:
            stimuli.append(self.move_pwr(run.pwr_seed))
        if run.stop is not None:
            stimuli.append(self.stop_po_div(*run.stop))
        return [cocotb.start_soon(stimulus) for stimulus in stimuli]

    async def replay(self, reference_time, run):
        """The recorded ref_div edges, with the steady clock held, then the steady clock from the last."""
        for time, level in run.replay:
            await self.until(reference_time + time)
            self.dut.ref_div.value = level
        self.dut.ref_half.value = run.reference

    async def until(self, time):
        if time > now():
            await Timer(time - now(), unit="fs")

    async def drop_reference(self, case, run, observed):
        """ref_ok low for a while: every output as in reset, ref_div stopped, then a new search."""
        dut = self.dut
        dut.ref_ok.value = 0
        await Timer(1, unit="ns")
        await ReadOnly()
        seen = self.outputs()
        self.check(case, "outputs in reset while ref_ok is low", seen == IN_RESET, seen)
        # The half period under way when ref_ps_on falls still ends in an edge.
        await Timer(20, unit="ns")
        rises = int(dut.ref_rises.value.to_unsigned())
        await Timer(run.dropout[1] - 21 * NS, unit="fs")
        rises = int(dut.ref_rises.value.to_unsigned()) - rises
        self.check(case, "no ref_div edge while ref_ok is low", rises == 0, f"{rises} rising edges")
        observed.restart()
        dut.pwr.value = run.pwr
        dut.ref_ok.value = 1

    # CALIBRATION
    async def calibrate(self, case, run):
        dut = self.dut
        await self.power_off()
        observed = Observed()
        dut.po_delay.value = run.po_delay
        dut.po_half.value = run.halves[0]
        dut.pwr.value = run.pwr

        # Power-up: en, then bias_ok and ref_ok in either order
        if run.preset is not None:
            dut.bias_ok.value = Logic("X")
            dut.ref_ok.value = Logic("X")
            dut.en.value = 1
            self.preset_flops(run.preset)
            await Timer(1, unit="ns")
            dut.bias_ok.value = 0
            dut.ref_ok.value = 0
        else:
            dut.en.value = 1
        await Timer(1, unit="ns")
        await ReadOnly()
        seen = self.outputs()
        self.check(case, "outputs in reset", seen == IN_RESET, seen)
        await Timer(1, unit="ns")
        tasks = self.watch(run, observed)
        dut.ref_half.value = run.burst[0] if run.burst is not None else 0 if run.replay else run.reference
        start = now()
        reference_time = start + run.bias_delay + run.reference_delay
        replaying = cocotb.start_soon(self.replay(reference_time, run)) if run.replay else None
        for time, name in sorted([(start + run.bias_delay, "bias_ok"), (reference_time, "ref_ok")]):
            await self.until(time)
            if name == "ref_ok":
                rises = int(dut.ref_rises.value.to_unsigned())
                self.check(case, "no ref_div edge before ref_ok", rises == 0, f"{rises} rising edges")
            getattr(dut, name).value = 1
        released = int(dut.ref_rises.value.to_unsigned())
        if run.burst is not None:
            await self.until(reference_time + run.burst[1])
            dut.ref_half.value = run.reference
        if replaying is not None:
            await replaying
        settled = now()
        stimuli = self.stimuli(run)
        if run.dropout is not None:
            await self.until(reference_time + run.dropout[0])
            await self.drop_reference(case, run, observed)
            released = int(dut.ref_rises.value.to_unsigned())
            settled = now()
        await Timer(1, unit="ns")
        dut.tail_half.value = run.tail[1]
        dut.tail_edges.value = run.tail[0]

        # Search, to ready or to the error state
        period = 2 * run.reference
        cycles = self.wait + 9 * (self.cycles + SETTLE + 40)
        limit = cycles * period * 3 // 2
        await First(RisingEdge(dut.ready), RisingEdge(dut.error), Timer(limit, unit="fs"))
        for task in stimuli:
            task.cancel()
        if run.pwr_seed is not None:
            self.check(case, "pwr moved during the search", self.pwr_moves > 0, f"{self.pwr_moves} moves")
        await ReadOnly()
        outcome = {"10": "ready", "01": "error"}.get(str(dut.ready.value) + str(dut.error.value))
        if outcome is None:
            self.check(case, "search ends", False, f"neither ready nor error alone within {limit / 1e9:.1f} us")
            for task in tasks:
                task.cancel()
            return None
        observed.end_time = now()
        before = self.state()
        final = self.outputs()
        rises = int(dut.ref_rises.value.to_unsigned())
        if outcome == "ready":
            # The trim bench's calibration time counts these cycles.
            used, bound = rises - released, calibration.cycles_to_ready(len(observed.windows), self.cycles, self.wait)
            self.check(case, "ref_div cycles from power-up to ready within the calibration model's",
                       used <= bound, f"{used} cycles against {bound}")
            self.check(case, "prescalers off after ready",
                       final["po_ps_on"] == "0" and final["ref_ps_on"] == "0", final)
        else:
            off = ("ready", "po_on", "inj_on", "po_ps_on", "ref_ps_on")
            self.check(case, "PO, prescalers and ready off in the error state",
                       all(final[name] == "0" for name in off), final)
            closed = observed.windows[-1].closed if observed.windows else None
            late = None if closed is None else (observed.end_time - closed) / period
            self.check(case, f"error within {self.drain} ref_div cycles of the window's end",
                       late is not None and late <= self.drain, f"{late} cycles")

        # After the end: the prescaler's last edges, then key and pwr
        await Timer(run.tail[0] * run.tail[1] + 2 * period + 10 * NS, unit="fs")
        dut.pwr.value = run.pwr ^ 7
        for level in (1, 0, 1, 0):
            dut.key.value = level
            await Timer(40, unit="ns")
        await ReadOnly()
        after = self.state()
        held = self.outputs()
        tail = int(dut.ref_rises.value.to_unsigned()) - rises
        changed = {name: (before[name], after.get(name)) for name in before if after.get(name) != before[name]}
        self.check(case, "ref_div edges after the end change no state", tail >= 2 and not changed,
                   f"{tail} rising edges after the end; changed {changed}")
        if outcome == "ready":
            moved = [entry for entry in observed.late_codes if entry[0] != observed.end_time]
            self.check(case, "code and ready held after ready",
                       not moved and held["ready"] == "1" and held["code"] == final["code"],
                       f"code changes after ready {observed.late_codes}")
        else:
            self.check(case, "error state held with key and pwr moved", held == final, held)
        self.check(case, "po_on and inj_on follow key only after ready", not observed.key_misses,
                   "; ".join(observed.key_misses[:4]))
        latched = format(run.pwr, "03b")
        expected = [(latched, "1")] if run.pwr else []
        changes = [(value, po_ps_on) for _, value, po_ps_on in observed.pwr_changes]
        self.check(case, "pwr taken once as the PO turns on, then held",
                   changes == expected and held["pwr_held"] == latched,
                   f"pwr {latched}, pwr_held changes {observed.pwr_changes}, {held['pwr_held']} at the end")
        for task in tasks:
            task.cancel()
        return self.judge(case, run, observed, final, settled, outcome)

    def judge(self, case, run, observed, final, settled, outcome):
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
        self.check(case, "count band as the model's", self.bounds == calibration.count_bounds(self.cycles),
                   f"controller {self.bounds}, model {calibration.count_bounds(self.cycles)}")

        if not any(run.halves):
            edges = int(self.dut.po_edges.value.to_unsigned())
            self.check(case, "silent po_div ends in the error state after the first window",
                       outcome == "error" and trials == [64] and edges == 0,
                       f"{outcome} after trials {trials}, {edges} po_div edges")
            return None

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

        # A stopped po_div is not in the model: its trials up to the stop, then the error.
        f0 = [logic_cases.frequency(half) for half in run.halves]
        f1 = logic_cases.frequency(run.reference)
        padding = [0.0] * (calibration.BITS + 1) if run.stop is not None else []
        try:
            model = calibration.search(f0, f1, self.cycles, phases + padding, calibration.OFFSET)
        except calibration.CalibrationError as error:
            self.check(case, "model search", False, error)
            return None
        expected = [trial[0] for trial in model.trials]
        ending = "error" if model.error else "ready"
        if run.stop is not None:
            expected, ending = expected[:run.stop[0] + 1], "error"
        code = int(final["code"], 2) if "x" not in final["code"].lower() else None
        self.check(case, "trial codes", trials == expected, f"controller {trials}, model {expected}")
        self.check(case, "window count", len(windows) == len(expected),
                   f"controller {len(windows)}, model {len(expected)}")
        self.check(case, "search ends as the model's", outcome == ending, f"controller {outcome}, model {ending}")
        if ending == "ready":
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


# CASES AT THE BAND'S EDGES
def first_count_run(cycles, count, **options):
    """The typical table with f1 moved so that code 64, the first trial, counts exactly count.

    Low counts put f1 above the bank and high ones below it, so a count in the band ends at code 0
    or 127 and one outside ends in the error state after the first window.
    """
    table = typical_table()
    reference = logic_cases.half_period(table[64] * 2 * cycles / count)
    halves = halves_of(table)
    halves[64] = logic_cases.counted_half(reference, cycles, count)
    lowest, highest = calibration.count_bounds(cycles)
    inside = lowest <= count <= highest

    def premise(model, _):
        first = model.trials[0][1]
        return first == count and model.error != inside, f"first count {first}, error {model.error}"
    return Run(halves=halves, reference=reference, premise=premise, **options)
