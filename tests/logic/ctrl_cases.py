import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Event, First, ReadOnly, Timer
from cocotb.utils import get_sim_time

import plant

PERIOD_PS = 20_000
HALF_PS = PERIOD_PS // 2
FB_PULSE_PS = 2_000
WINDOW = 64
LOCK_LIMIT_US = 25.0
GAIN_LIMIT = 0.20
FIGURES = Path(os.environ.get("LOGIC_FIGURES", "logic_figures.json"))

ADDR_CONTROL = 0
ADDR_DIVIDE = 1
ADDR_BAND = 2
ADDR_TRIM = 3
ADDR_STATUS = 4
ADDR_COUNT = 5
ADDR_PUMP = 6

LOCK = 0x01
LOST_LOCK = 0x02
BAND_FAIL = 0x04
TRIM_FAIL = 0x08
BAD_WRITE = 0x10
STATE_SEARCH = 2
STATE_TRIM = 5
STATE_LOCKED = 6


def signed8(value):
    return value - 256 if value & 0x80 else value


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


class Plant:
    """Reference clock, the sampled loop and the quadrature detector around qpll_ctrl."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.params = plant.build_params(case)
        self.loop = plant.new_loop(case, self.params)
        self.detector = plant.build_detector(case)
        self.cycle = 0
        self.release_ps = None
        self.loop_start = None
        self.pending = []
        self.late = 0
        self.cp_en = 0
        self.closed_at = None
        self.status = 0
        self.outputs = {}
        self.watch = None
        self.problems = []
        self.history = []

    def now_us(self):
        return (get_sim_time("ps") - self.release_ps) * 1e-6

    def _read(self):
        dut = self.dut
        names = ("en_vco", "cp_en", "lf_preset", "lf_preset_lo", "lf_preset_hi", "iq_chop", "band", "swallow",
                 "icp", "trim_i", "trim_q", "lock")
        values = {}
        for name in names:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise CaseFailure(f"{name} is unknown at cycle {self.cycle}")
            values[name] = int(value)
        if int(dut.reg_addr.value) == ADDR_STATUS:
            self.status = int(dut.reg_rdata.value)
        values["last_count"] = int(dut.last_count.value)
        return values

    def _apply(self, out):
        loop = self.loop
        params = self.params
        presets = [(out["lf_preset"], params.vmid), (out["lf_preset_lo"], params.vlo), (out["lf_preset_hi"], params.vhi)]
        held = [level for active, level in presets if active]
        if len(held) > 1:
            self.problems.append(f"two presets high at cycle {self.cycle}")

        # the pfd is released where cp_en is high and no preset holds the filter
        rising = out["cp_en"] and not self.cp_en
        closing = out["cp_en"] and not held and loop.preset is not None
        if closing and not rising:
            self.problems.append(f"loop closed at cycle {self.cycle} on a divider that did not re-phase there")
        if closing and loop.preset != params.vmid:
            self.problems.append(f"loop closed at cycle {self.cycle} from a preset other than vmid")
        if closing and self.closed_at is None:
            self.closed_at = self.cycle

        loop.preset = held[0] if held else None
        loop.band = out["band"]
        loop.n = 12 + out["swallow"]
        loop.icp_code = out["icp"]
        loop.closed = bool(out["cp_en"])
        if rising:
            loop.rephase()
        self.cp_en = out["cp_en"]

    async def run(self):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.fb_clk.value = 0
        dut.iq_late.value = 0
        base = get_sim_time("ps")
        base += PERIOD_PS - base % PERIOD_PS
        rise = base
        while True:
            await self._events_before(rise)
            delay = rise - get_sim_time("ps")
            if delay > 0:
                await Timer(delay, unit="ps")
            dut.clk_ref.value = 1
            await ReadOnly()
            out = self._read()
            self.outputs = out
            self._step(out, rise)
            self.pending.append((rise + HALF_PS, "ref", 0))
            rise += PERIOD_PS

    def _step(self, out, rise):
        if self.release_ps is not None and self.loop_start is None:
            self.loop_start = rise
        if self.loop_start is not None:
            self._apply(out)
            edges = self.loop.advance()
            if out["en_vco"]:
                for edge in edges:
                    time_ps = self.loop_start + round(edge * 1e12)
                    time_ps = max(time_ps, rise + 1)
                    self.pending.append((time_ps, "fb", 1))
                    self.pending.append((time_ps + FB_PULSE_PS, "fb", 0))
            code = self.detector.code(out["trim_i"], out["trim_q"])
            self.late = int(self.detector.step(code, out["iq_chop"]))
        self.cycle += 1
        self.history.append((out["lock"], self.status, out["last_count"]))
        if self.watch is not None:
            predicate, event = self.watch
            if predicate(self):
                self.watch = None
                event.set()

    async def _events_before(self, limit):
        dut = self.dut
        self.pending.sort()
        while self.pending and self.pending[0][0] <= limit:
            time_ps, kind, value = self.pending.pop(0)
            delay = time_ps - get_sim_time("ps")
            if delay > 0:
                await Timer(delay, unit="ps")
            if kind == "ref":
                dut.clk_ref.value = 0
                dut.iq_late.value = self.late
            else:
                dut.fb_clk.value = value

    async def until(self, predicate, limit_us):
        """Wait until predicate(plant) holds at a reference edge; False after limit_us."""
        event = Event()
        self.watch = (predicate, event)
        timer = Timer(round(limit_us * 1e6), unit="ps")
        await First(event.wait(), timer)
        if self.watch is not None:
            self.watch = None
            return False
        return True

    async def cycles(self, count):
        await Timer(count * PERIOD_PS, unit="ps")


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.plant = Plant(dut, case)
        self.figures = {}

    async def start(self, n=None):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        self.task = cocotb.start_soon(self.plant.run())
        await self.plant.cycles(4)
        await Timer(PERIOD_PS // 4, unit="ps")
        dut.rst_n.value = 1
        self.plant.release_ps = get_sim_time("ps")
        n = n or self.case["n"]
        if n != 16:
            await self.write(ADDR_DIVIDE, n)

    def stop(self):
        self.task.cancel()

    async def write(self, address, data):
        dut = self.dut
        await self._to_low_phase()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await Timer(PERIOD_PS, unit="ps")
        dut.reg_write.value = 0
        dut.reg_addr.value = ADDR_STATUS

    async def read(self, address):
        dut = self.dut
        await self._to_low_phase()
        dut.reg_addr.value = address
        await Timer(1000, unit="ps")
        value = int(dut.reg_rdata.value)
        await Timer(1000, unit="ps")
        dut.reg_addr.value = ADDR_STATUS
        return value

    async def _to_low_phase(self):
        # register accesses change inputs 5 ns after a falling edge of clk_ref, away from its rising edge
        phase = get_sim_time("ps") % PERIOD_PS
        await Timer((HALF_PS + 5000 - phase) % PERIOD_PS or PERIOD_PS, unit="ps")

    async def wait_lock(self, limit_us):
        return await self.plant.until(lambda p: p.outputs.get("lock") == 1, limit_us)

    async def wait_status(self, mask, limit_us):
        return await self.plant.until(lambda p: p.status & mask, limit_us)

    def record(self, name, value):
        self.figures[name] = value


# cases

async def cold_start(bench):
    await bench.start()
    locked = await bench.wait_lock(40.0)
    check(locked, "no lock within 40 us of reset release")
    lock_us = bench.plant.now_us()
    bench.record("lock_us", round(lock_us, 2))
    errors = bench.plant.loop.errors
    if errors:
        bench.record("peak_error_ns", round(max(abs(error) for error in errors) * 1e9, 2))
    out = bench.plant.outputs
    bench.record("band", out["band"])
    bench.record("icp", out["icp"])
    loop = bench.plant.loop
    gain_error = plant.loop_gain_error(bench.plant.params, out["band"], loop.n, out["icp"], loop.vctrl,
                                       int(bench.dut.GAIN_TARGET.value), int(bench.dut.GAIN_WINDOW_CYCLES.value))
    bench.record("gain_error_pct", round(gain_error * 100, 1))
    status = await bench.read(ADDR_STATUS)
    check(not status & BAND_FAIL, "band_fail set")
    check(lock_us <= LOCK_LIMIT_US, f"lock at {lock_us:.2f} us, over {LOCK_LIMIT_US} us")
    check(abs(gain_error) <= GAIN_LIMIT, f"loop gain {gain_error * 100:+.1f}% from target")
    count = await bench.read(ADDR_COUNT)
    check(count == WINDOW, f"count register reads {count} in lock")
    divide = await bench.read(ADDR_DIVIDE)
    check(divide == bench.case["n"], f"divide reads {divide}")


async def end_band_lock(bench):
    await bench.start()
    locked = await bench.wait_lock(40.0)
    check(locked, "no lock within 40 us")
    bench.record("lock_us", round(bench.plant.now_us(), 2))
    status = await bench.read(ADDR_STATUS)
    band = await bench.read(ADDR_BAND)
    check(not status & BAND_FAIL, "band_fail set on a band that locks")
    expected = bench.case["ring"]["band"]
    check(band == expected, f"band {band} in use, expected the end band {expected}")


async def end_band_fail(bench):
    await bench.start()
    failed = await bench.wait_status(BAND_FAIL, 60.0)
    check(failed, "band_fail not set within 60 us")
    bench.record("band_fail_us", round(bench.plant.now_us(), 2))
    closed = bench.plant.closed_at is not None
    if bench.case["band_fail_rule"] == "count":
        check(not closed, "the loop was closed, so the fine-range judgment did not catch the band")
    else:
        check(closed, "band_fail before the loop closed, so the lock-window rule was not reached")
    await bench.plant.cycles(8 * WINDOW)
    check(not any(lock for lock, *_ in bench.plant.history), "lock asserted on a band that can't reach the target")
    status = await bench.read(ADDR_STATUS)
    check(status & BAND_FAIL, "band_fail cleared again")
    band = await bench.read(ADDR_BAND)
    expected = bench.case["ring"]["band"]
    check(band == expected, f"band {band} left in place, expected {expected}")


async def band_fail(bench):
    await bench.start()
    failed = await bench.wait_status(BAND_FAIL, 60.0)
    check(failed, "band_fail not set within 60 us")
    check(not any(lock for lock, *_ in bench.plant.history), "lock asserted")
    band = await bench.read(ADDR_BAND)
    await bench.plant.cycles(4 * WINDOW)
    check(await bench.read(ADDR_BAND) == band, "band code moved after band_fail")
    check(band == 31, f"band {band} left in place, expected the top band")


async def divide_short(bench):
    await bench.start()
    check(await bench.wait_lock(40.0), f"no lock at N = {bench.case['n']}")
    await bench.plant.cycles(2 * WINDOW)
    written_us = bench.plant.now_us()
    await bench.write(ADDR_DIVIDE, bench.case["n_written"])
    lost = await bench.wait_status(LOST_LOCK, 3 * WINDOW * PERIOD_PS * 1e-6)
    check(lost, "lost_lock not set within three windows of the divide write")
    bench.record("lost_lock_us", round(bench.plant.now_us() - written_us, 2))
    outcome = await bench.plant.until(lambda p: p.outputs.get("lock") == 1 or p.status & BAND_FAIL, 25.0)
    check(outcome, "neither relock nor band_fail within 25 us of the divide write")
    status = await bench.read(ADDR_STATUS)
    check(status & BAND_FAIL and not status & LOCK, f"status 0x{status:02x}: the top band can't reach "
          "the new target, so band_fail and no lock are expected")


async def drift(bench):
    await bench.start()
    check(await bench.wait_lock(40.0), "no lock within 40 us")
    locked_at = len(bench.plant.history) - 1
    lost = await bench.wait_status(LOST_LOCK, 40.0)
    check(lost, "lock held for 40 us on a loop 0.5% short")
    bench.record("loss_after_lock_us", round((len(bench.plant.history) - locked_at) * PERIOD_PS * 1e-6, 2))

    # windows end every 64 cycles from the edge that asserted lock
    history = bench.plant.history
    counts = []
    for index in range(locked_at + WINDOW, len(history), WINDOW):
        counts.append(history[index][2])
        if not history[index][0]:
            break
    bench.record("counts", " ".join(str(count) for count in counts))
    check(counts and not history[locked_at + WINDOW * len(counts)][0], "no window end found at the loss")
    misses = [count != WINDOW for count in counts]
    check(not any(first and second for first, second in zip(misses, misses[1:])),
          "two windows in a row missed 64, so the loss was not by the accumulated rule")
    check(sum(count - WINDOW for count in counts) in (-2, 2), "the accumulated error at the loss is not 2")


async def hold(bench):
    await bench.start()
    check(await bench.wait_lock(40.0), "no lock within 40 us")
    start = len(bench.plant.history)
    windows = bench.case["windows"]
    await bench.plant.cycles(windows * WINDOW)
    held = bench.plant.history[start:]
    dropped = sum(1 for lock, *_ in held if not lock)
    status = await bench.read(ADDR_STATUS)
    check(dropped == 0, f"lock low for {dropped} cycles in {windows} windows")
    check(not status & LOST_LOCK, "lost_lock set")
    errors = bench.plant.loop.errors[-WINDOW:]
    if errors:
        bench.record("mean_error_ps", round(sum(errors) / len(errors) * 1e12, 1))


async def trim_done(bench, limit_us):
    def finished(p):
        state = p.status >> 5
        return p.outputs.get("lock") == 1 and state == STATE_LOCKED

    return await bench.plant.until(finished, limit_us)


async def trim(bench):
    await bench.start()
    check(await bench.wait_lock(40.0), "no lock within 40 us")
    check(await trim_done(bench, 12.0), "trim search not finished 12 us after lock")
    code = signed8(await bench.read(ADDR_TRIM))
    status = await bench.read(ADDR_STATUS)
    detector = bench.plant.detector
    error = detector.error(code)
    expected, _ = plant.settled_trim(detector)
    bench.record("trim_code", code)
    bench.record("error_deg", round(error, 3))
    check(code == expected, f"trim code {code}, the search on settled decisions gives {expected}")
    check(not status & TRIM_FAIL, "trim_fail set")
    centre = sum(detector.thresholds_deg) / 2
    check(abs(error - centre) <= detector.lsb_deg + 1e-9,
          f"error {error:.3f} deg after trim, {centre:.3f} deg expected within one LSB ({detector.lsb_deg:.3f} deg)")


async def trim_fail(bench):
    await bench.start()
    check(await bench.wait_lock(40.0), "no lock within 40 us")
    check(await trim_done(bench, 12.0), "trim search not finished 12 us after lock")
    status = await bench.read(ADDR_STATUS)
    code = signed8(await bench.read(ADDR_TRIM))
    expected, finals = plant.settled_trim(bench.plant.detector)
    check(63 in finals or -63 in finals, "the case does not reach the end of the trim range")
    check(status & TRIM_FAIL, "trim_fail not set")
    check(code == expected, f"trim code {code}, expected {expected} left in place")
    await bench.plant.cycles(2 * WINDOW)
    check(signed8(await bench.read(ADDR_TRIM)) == code, "trim code moved after trim_fail")
    out = bench.plant.outputs
    check(out["trim_i"] - out["trim_q"] == code, f"trim_i {out['trim_i']} and trim_q {out['trim_q']} for code {code}")


async def bad_write(bench):
    await bench.start()
    check(await bench.wait_lock(40.0), "no lock within 40 us")
    await bench.write(ADDR_DIVIDE, bench.case["n_written"])
    status = await bench.read(ADDR_STATUS)
    divide = await bench.read(ADDR_DIVIDE)
    check(status & BAD_WRITE, "bad_write not set")
    check(divide == bench.case["n"], f"divide reads {divide} after a refused write")
    check(bench.plant.outputs["swallow"] == bench.case["n"] - 12, "swallow moved")
    await bench.plant.cycles(2 * WINDOW)
    check(bench.plant.outputs["lock"] == 1, "lock dropped after a refused write")


async def divide_relock(bench):
    await bench.start()
    check(await bench.wait_lock(40.0), "no lock within 40 us")
    await bench.plant.cycles(WINDOW)
    written_us = bench.plant.now_us()
    await bench.write(ADDR_DIVIDE, bench.case["n_written"])
    searching = await bench.plant.until(lambda p: p.status >> 5 == STATE_SEARCH, 1.0)
    check(searching, "band search did not restart")
    check(await bench.wait_lock(25.0), "no relock within 25 us of the divide write")
    bench.record("relock_us", round(bench.plant.now_us() - written_us, 2))
    divide = await bench.read(ADDR_DIVIDE)
    check(divide == bench.case["n_written"], f"divide reads {divide}")
    check(bench.plant.outputs["swallow"] == bench.case["n_written"] - 12, "swallow not updated")


async def manual(bench):
    case = bench.case
    await bench.start()
    control = 0x01 | 0x02 | 0x04 | 0x08
    pump = 0x20 | case["icp"]
    await bench.write(ADDR_BAND, case["band"])
    await bench.write(ADDR_TRIM, case["trim"] & 0xFF)
    await bench.write(ADDR_PUMP, pump)
    await bench.write(ADDR_CONTROL, control)
    check(await bench.wait_lock(40.0), "no lock within 40 us on the written band")
    await bench.plant.cycles(8 * WINDOW)
    history = bench.plant.history
    check(not any(status >> 5 == STATE_SEARCH for _, status, _ in history), "band search ran with band_manual set")
    check(not any(status >> 5 == STATE_TRIM for _, status, _ in history), "trim search ran with trim_manual set")
    out = bench.plant.outputs
    check(out["band"] == case["band"], f"band output {out['band']}")
    check(out["icp"] == case["icp"], f"icp output {out['icp']}")
    check(out["trim_i"] - out["trim_q"] == case["trim"], f"trim_i {out['trim_i']}, trim_q {out['trim_q']}")
    check(await bench.read(ADDR_CONTROL) == control, "control reads back another value")
    check(await bench.read(ADDR_PUMP) == pump, "pump reads back another value")
    check(await bench.read(ADDR_BAND) == case["band"], "band reads back another value")
    check(signed8(await bench.read(ADDR_TRIM)) == case["trim"], "trim reads back another value")


KINDS = {
    "manual": manual,
    "cold_start": cold_start,
    "end_band_lock": end_band_lock,
    "end_band_fail": end_band_fail,
    "band_fail": band_fail,
    "divide_short": divide_short,
    "drift": drift,
    "hold": hold,
    "trim": trim,
    "trim_fail": trim_fail,
    "bad_write": bad_write,
    "divide_relock": divide_relock,
}


def _save(name, figures):
    saved = json.loads(FIGURES.read_text()) if FIGURES.exists() else {}
    saved[name] = figures
    FIGURES.write_text(json.dumps(saved, indent=1))


def _make(case):
    async def run_case(dut):
        bench = Bench(dut, case)
        try:
            await KINDS[case["kind"]](bench)
            check(not bench.plant.problems, "; ".join(bench.plant.problems[:3]))
        finally:
            bench.stop()
            _save(case["name"], bench.figures)
            await Timer(PERIOD_PS, unit="ps")

    run_case.__name__ = case["name"]
    run_case.__qualname__ = case["name"]
    return cocotb.test(name=case["name"])(run_case)


for _case in plant.load_cases():
    globals()[_case["name"]] = _make(_case)
