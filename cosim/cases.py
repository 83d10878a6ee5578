"""Logic cases: kowlane_ctrl in Icarus closed around the time-domain model."""
import ctypes
import json
import logging
import os
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from cosim.apb import ApbMaster
from cosim.harness import PS, Harness
from model.params import BANDS, LoopParams

ROOT = Path(__file__).resolve().parents[1]
PARAMS_DIR = ROOT / "tests" / "cases"
OUT_DIR = Path(os.environ.get("KOWLANE_COSIM_OUT", "."))

# registers
CTRL, BAND, STATUS, COUNT, CHECKWIN, ID = range(6)
ENABLE, RESTART, OVERRIDE = 0x01, 0x02, 0x04
LOCKED, CAL_DONE, CAL_FAIL, LOST_LOCK, REF_LOST = 0x01, 0x02, 0x04, 0x08, 0x10
ID_VALUE = 0x4B
CHECKWIN_RESET = 12

LOCK_BUDGET_S = 40e-6
HOLD_S = 20e-6

# With every ring frequency scaled by this, even band 0 stays below 450 MHz across the window
UNREACHABLE_SCALE = 0.55

# The kept band sits 1% under the target at vmid and reaches no higher than 0.5% under it
KEPT_AT_VMID = 0.99
KEPT_REACH = 0.995


# parameters

def corner_params(corner):
    custom = os.environ.get(f"KOWLANE_COSIM_PARAMS_{corner.upper()}")
    return LoopParams.from_json(Path(custom) if custom else PARAMS_DIR / f"model_{corner}.json")


def scaled(params, factor):
    """The same corner with every band's ring frequency multiplied by factor."""
    data = json.loads(params.to_json())
    for band, points in data["tuning"].items():
        data["tuning"][band] = [[drop, hz * factor] for drop, hz in points]
    return LoopParams.from_json(data)


def blended(first, second, share):
    """The ring and pump of first moved a share of the way to those of second."""
    data = json.loads(first.to_json())

    def mix(x, y):
        return x + share * (y - x)

    for band in BANDS:
        data["tuning"][str(band)] = [[drop, mix(first.f(band, drop), second.f(band, drop))]
                                     for drop, _ in first.tuning[band]]
        currents = [(first.icp(band, drop), second.icp(band, drop)) for drop in first.pump["drops"]]
        data["pump"]["source"][str(band)] = [mix(a[0], b[0]) for a, b in currents]
        data["pump"]["sink"][str(band)] = [mix(a[1], b[1]) for a, b in currents]
    for name in ("temp", "r_ohm", "c1_f", "c2_f"):
        data[name] = mix(getattr(first, name), getattr(second, name))
    data["corner"] = f"{first.corner} to {second.corner}"
    return LoopParams.from_json(data)


def kept_band_short(params):
    """The search keeps a band that can't reach the target, beside one that can.

    The slow band beside the boundary at vmid is moved to KEPT_AT_VMID of the target,
    so it is the nearer of the two and the tie rule keeps it too, and its tuning is
    flattened about vmid until the fast end of the window reaches only KEPT_REACH.
    Returns the parameters, the kept band and the fast band beside it.
    """
    drop, target = params.vmid_drop_v, params.target_hz
    at_vmid = [params.f(band, drop) for band in BANDS]
    other = max(band for band in BANDS[:-1] if at_vmid[band] >= target)
    kept = other + 1
    moved = scaled(params, target * KEPT_AT_VMID / at_vmid[kept])
    data = json.loads(moved.to_json())
    centre = moved.f(kept, drop)
    fastest = max(moved.f(kept, edge) for edge in (min(moved.pump["drops"]), max(moved.pump["drops"])))
    share = (target * KEPT_REACH - centre) / (fastest - centre)
    points = data["tuning"][str(kept)]
    data["tuning"][str(kept)] = [[point, centre + share * (hz - centre)] for point, hz in points]
    return LoopParams.from_json(data), kept, other


# results

def record(name, figures):
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    (OUT_DIR / f"{name}.json").write_text(json.dumps(figures, indent=1, default=str) + "\n")


async def read_status(apb):
    return await apb.read(STATUS)


def closed_loop(dut, params, **options):
    return Harness(dut, params, **options)


async def lock_from_reset(dut, params, limit_s=200e-6, **options):
    """Reset, enable and wait for locked. Returns (harness, apb, lock time or None)."""
    harness = closed_loop(dut, params, **options)
    apb = ApbMaster(dut)
    await harness.start()
    await apb.write(CTRL, ENABLE)
    await harness.wait_until(lambda: harness.level("locked") == 1, limit_s)
    return harness, apb, harness.locked_since_release()


def microseconds(seconds):
    return None if seconds is None else round(seconds * 1e6, 3)


# normal lock

async def normal_lock(dut, corner, name):
    figures = {"corner": corner}
    try:
        params = corner_params(corner)
        figures["expected_band"] = params.nearest_band()
        harness, apb, lock_time = await lock_from_reset(dut, params)
        figures["lock_time_us"] = microseconds(lock_time)
        assert lock_time is not None, "no lock within 200 us"
        locked_at = harness.rises("locked")[0]
        figures["band"] = harness.level("band")
        figures["count"] = await apb.read(COUNT)
        status = await read_status(apb)
        figures["status"] = status

        await harness.wait(HOLD_S)
        figures["falls_after_lock"] = len(harness.falls("locked", locked_at))
        figures["unknown_reads"] = harness.unknown_reads
        figures["vctrl"] = harness.loop.state()["vctrl"]
        assert lock_time <= LOCK_BUDGET_S, f"lock took {lock_time * 1e6:.1f} us"
        assert figures["falls_after_lock"] == 0, "locked fell while holding"
        assert status & CAL_DONE, f"cal_done not set (status {status:#x})"
        assert not status & CAL_FAIL, f"cal_fail set (status {status:#x})"
        assert not status & (LOST_LOCK | REF_LOST), \
            f"sticky bits set during a clean start (status {status:#x})"
        assert 127 <= figures["count"] <= 129, f"COUNT {figures['count']} after lock"
        assert harness.unknown_reads == 0, "controls read X or Z"
    finally:
        record(name, figures)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def normal_lock_tt(dut):
    await normal_lock(dut, "tt", "normal_lock_tt")


@cocotb.test(timeout_time=400, timeout_unit="us")
async def normal_lock_ss_hot(dut):
    await normal_lock(dut, "ss_hot", "normal_lock_ss_hot")


@cocotb.test(timeout_time=400, timeout_unit="us")
async def normal_lock_ff_cold(dut):
    await normal_lock(dut, "ff_cold", "normal_lock_ff_cold")


@cocotb.test(timeout_time=400, timeout_unit="us")
async def lock_custom(dut):
    """Lock time with the parameter file given in KOWLANE_COSIM_LOCK_PARAMS."""
    figures = {}
    try:
        params = LoopParams.from_json(Path(os.environ["KOWLANE_COSIM_LOCK_PARAMS"]))
        harness, apb, lock_time = await lock_from_reset(dut, params)
        figures["lock_time_us"] = microseconds(lock_time)
        figures["band"] = harness.level("band")
        assert lock_time is not None, "no lock within 200 us"
    finally:
        record("lock_custom", figures)


# target across one band step

@cocotb.test(timeout_time=1500, timeout_unit="us")
async def band_step(dut):
    figures = {"positions": []}
    try:
        params = corner_params("ss_hot")
        drop = params.vmid_drop_v
        at_vmid = [params.f(band, drop) for band in BANDS]
        upper = max(band for band in BANDS[:-1] if at_vmid[band] >= params.target_hz)
        fast, slow = at_vmid[upper], at_vmid[upper + 1]
        figures["bands"] = [upper, upper + 1]

        misses = []
        for k in range(16):
            place = slow + k / 16 * (fast - slow)
            factor = params.target_hz / place
            harness, apb, lock_time = await lock_from_reset(dut, scaled(params, factor),
                                                            limit_s=LOCK_BUDGET_S + 1e-6)
            harness.stop()
            entry = {"position": k, "scale": round(factor, 5), "band": harness.level("band"),
                     "lock_time_us": microseconds(lock_time)}
            figures["positions"].append(entry)
            if lock_time is None or lock_time > LOCK_BUDGET_S:
                misses.append(k)
        figures["misses"] = misses
        assert not misses, f"positions {misses} did not lock within 40 us"
    finally:
        record("band_step", figures)


# calibration that can't succeed

@cocotb.test(timeout_time=400, timeout_unit="us")
async def unreachable_band(dut):
    figures = {}
    try:
        params = scaled(corner_params("tt"), UNREACHABLE_SCALE)
        harness = closed_loop(dut, params)
        apb = ApbMaster(dut)
        await harness.start()
        await apb.write(CTRL, ENABLE)

        status = 0
        failed_at = None
        for _ in range(100):
            await harness.wait(2e-6)
            status = await read_status(apb)
            if status & CAL_FAIL:
                failed_at = (harness.now_ps() - harness.release_ps) * PS
                break
        figures["cal_fail_us"] = microseconds(failed_at)
        figures["status"] = status
        figures["band"] = harness.level("band")
        figures["cp_en"] = harness.level("cp_en")
        figures["locked_rises"] = len(harness.rises("locked"))
        assert failed_at is not None, f"no cal_fail within 200 us (status {status:#x})"
        assert not harness.rises("locked"), "locked rose"
        assert not status & CAL_DONE, "cal_done and cal_fail both set"
    finally:
        record("unreachable_band", figures)


# clamped oscillator and feedback lead

# Both ACQUIRE attempts time out after 16 windows each, about 140 us from reset,
# so the run covers the whole calibration and must end in cal_fail.
NO_LOCK_RUN_S = 150e-6


async def no_lock(dut, name, clamp_hz, fb_lead_s=None, run_s=NO_LOCK_RUN_S):
    figures = {"clamp_mhz": clamp_hz / 1e6}
    try:
        params = corner_params("tt")
        harness = closed_loop(dut, params, clamp_hz=clamp_hz, fb_lead_s=fb_lead_s)
        apb = ApbMaster(dut)
        await harness.start()
        await apb.write(CTRL, ENABLE)
        await harness.wait(run_s)

        status = await read_status(apb)
        figures["status"] = status
        figures["locked_rises"] = len(harness.rises("locked"))
        figures["cal_done"] = bool(status & CAL_DONE)
        figures["cal_fail"] = bool(status & CAL_FAIL)
        if fb_lead_s is not None:
            settled_ps = harness.lead_ps + 64000
            leads = [lead for t, lead in harness.lead_samples if t > settled_ps]
            figures["lead_ns"] = [min(leads) / 1e3, max(leads) / 1e3] if leads else None
            figures["phase_ok_highs"] = len([t for t in harness.phase_ok_highs if t > settled_ps])
            assert leads and all(abs(lead - fb_lead_s / PS) < 100 for lead in leads), "feedback lead not held"
            assert figures["phase_ok_highs"] == 0, "phase_ok rose with the feedback ahead"
        assert not harness.rises("locked"), "locked rose"
        assert not status & LOCKED, "STATUS.locked set"
        assert status & CAL_FAIL, f"calibration did not end in cal_fail (status {status:#x})"
    finally:
        record(name, figures)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def clamp_505(dut):
    await no_lock(dut, "clamp_505", 505e6)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def clamp_512(dut):
    await no_lock(dut, "clamp_512", 512e6)


@cocotb.test(timeout_time=500, timeout_unit="us")
async def feedback_lead(dut):
    # The same clamp with the feedback 0.3 ns ahead must lock, or the case could not tell
    harness, apb, lock_time = await lock_from_reset(dut, corner_params("tt"), limit_s=LOCK_BUDGET_S,
                                                    clamp_hz=500e6, fb_lead_s=0.3e-9)
    harness.stop()
    record("feedback_lead_control", {"lock_time_us": microseconds(lock_time)})
    assert lock_time is not None, "no lock with the feedback 0.3 ns ahead"
    await no_lock(dut, "feedback_lead", 500e6, fb_lead_s=10e-9)


# drift after lock

@cocotb.test(timeout_time=400, timeout_unit="us")
async def drift(dut):
    figures = {}
    rate = 4e12  # Hz per second, 4 MHz per microsecond
    try:
        params = corner_params("tt")
        harness, apb, lock_time = await lock_from_reset(dut, params)
        assert lock_time is not None, "no lock before the drift"
        await harness.wait(2e-6)

        start = harness.now_s()
        harness.loop.frequency_offset = lambda t: rate * max(t - start, 0.0)
        lost = await harness.wait_until(lambda: harness.level("locked") == 0, 60e-6)
        figures["offset_at_loss_mhz"] = round(rate * (harness.now_s() - start) / 1e6, 2) if lost else None
        status = await read_status(apb)
        figures["status"] = status
        assert lost, "locked held through a 240 MHz drift"
        assert status & LOST_LOCK, f"lost_lock not set (status {status:#x})"
    finally:
        record("drift", figures)


# supply sag while locked

# The filter and vmid follow vdd, so a sag moves the ring only by df/dvdd at a
# fixed vdd - vctrl, which the loop must absorb without losing lock.
SUPPLY_STEP_V = -0.12
SUPPLY_RAMP_S = 10e-6


@cocotb.test(timeout_time=400, timeout_unit="us")
async def supply_ramp(dut):
    figures = {}
    try:
        params = corner_params("tt")
        harness, apb, lock_time = await lock_from_reset(dut, params)
        assert lock_time is not None, "no lock before the supply ramp"
        await harness.wait(2e-6)

        start = harness.now_s()
        start_ps = harness.now_ps()
        shift = params.df_dvdd_hz_per_v * SUPPLY_STEP_V
        harness.loop.frequency_offset = lambda t: shift * min(max((t - start) / SUPPLY_RAMP_S, 0.0), 1.0)
        await harness.wait(SUPPLY_RAMP_S + 10e-6)
        status = await read_status(apb)
        figures.update(shift_mhz=round(shift / 1e6, 2), ramp_us=SUPPLY_RAMP_S * 1e6, status=status,
                       locked_falls=len(harness.falls("locked", start_ps)))
        assert not harness.falls("locked", start_ps), "locked fell during the supply ramp"
        assert not status & LOST_LOCK, f"lost_lock set (status {status:#x})"
    finally:
        record("supply_ramp", figures)


# bring-up code in C

READ8 = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint32)
WRITE8 = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint8)
DELAY = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)
LOG = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_char_p)


class BringupState(ctypes.Structure):
    _fields_ = [
        ("read8", READ8), ("write8", WRITE8), ("delay", DELAY), ("log", LOG),
        ("user", ctypes.c_void_p),
        ("poll_ns", ctypes.c_uint32), ("cal_timeout_ns", ctypes.c_uint32),
        ("acquire_timeout_ns", ctypes.c_uint32),
        ("band", ctypes.c_uint8), ("status", ctypes.c_uint8), ("count", ctypes.c_uint8),
        ("locked", ctypes.c_uint8),
        ("unlocked_ns", ctypes.c_uint32), ("restarts", ctypes.c_uint32),
        ("lost_lock_events", ctypes.c_uint32), ("ref_lost_events", ctypes.c_uint32),
        ("polls", ctypes.c_uint32),
    ]


def bringup_library():
    path = os.environ.get("KOWLANE_BRINGUP_LIB", str(ROOT / "build" / "sw" / "libbringup.so"))
    library = ctypes.CDLL(path)
    library.kowlane_bringup_start.argtypes = [ctypes.POINTER(BringupState)]
    library.kowlane_bringup_supervise.argtypes = [ctypes.POINTER(BringupState), ctypes.c_uint32]
    library.kowlane_bringup_size.restype = ctypes.c_uint32
    if library.kowlane_bringup_size() != ctypes.sizeof(BringupState):
        raise RuntimeError("struct kowlane_bringup does not match its ctypes mirror")
    return library


class Firmware:
    """The C bring-up running in a bridge thread, its bus accesses turned into APB transfers."""

    def __init__(self, apb, poll_ns=1000):
        self.apb = apb
        self.library = bringup_library()
        self.lines = []
        self.errors = []
        self.poll_due_ps = None

        def guarded(action, default):
            def call(*args):
                try:
                    return action(*args)
                except BaseException as error:  # a Python exception can't cross into C
                    self.errors.append(repr(error))
                    return default
            return call

        read = resume(apb.read)
        write = resume(apb.write)
        delay = resume(self._delay)
        self.callbacks = (
            READ8(guarded(lambda user, address: read(address), 0)),
            WRITE8(guarded(lambda user, address, value: write(address, value), None)),
            DELAY(guarded(lambda user, nanoseconds: delay(nanoseconds), None)),
            LOG(guarded(lambda user, line: self._log(line.decode()), None)),
        )
        self.state = BringupState()
        self.library.kowlane_bringup_init.argtypes = [
            ctypes.POINTER(BringupState), READ8, WRITE8, DELAY, LOG, ctypes.c_void_p, ctypes.c_uint32]
        self.library.kowlane_bringup_init(ctypes.byref(self.state), *self.callbacks, None, poll_ns)

    async def _delay(self, nanoseconds):
        # Each delay ends poll_ns after the last one, so the APB transfers between two
        # polls count towards the period and the code's own time base stays true.
        # Otherwise every 1 us poll takes about 1.1 us and its time-outs run 10% long.
        now = int(get_sim_time("ps"))
        period = nanoseconds * 1000
        if self.poll_due_ps is None or self.poll_due_ps + period <= now:
            self.poll_due_ps = now
        self.poll_due_ps += period
        await Timer(self.poll_due_ps - now, unit="ps")

    def _log(self, line):
        self.lines.append(line)
        logging.getLogger("cocotb.bringup").info("%s", line)

    async def start(self):
        def run():
            return self.library.kowlane_bringup_start(ctypes.byref(self.state))
        return await bridge(run)()

    async def supervise(self, polls):
        def run():
            return self.library.kowlane_bringup_supervise(ctypes.byref(self.state), polls)
        return await bridge(run)()

    async def supervise_until(self, done, limit, batch=5):
        """Supervises in short batches until done() holds or limit polls have run."""
        result = 0
        polls = 0
        while not done() and polls < limit and result == 0:
            result = await self.supervise(batch)
            polls += batch
        return result


async def bring_up(dut, params):
    """Reset, then the C bring-up until it returns. Returns (harness, firmware, its result)."""
    harness = closed_loop(dut, params)
    await harness.start()
    firmware = Firmware(ApbMaster(dut))
    return harness, firmware, await firmware.start()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def bringup(dut):
    figures = {}
    try:
        params = corner_params("tt")
        harness, firmware, result = await bring_up(dut, params)
        state = firmware.state
        figures.update(result=result, lock_time_us=microseconds(harness.locked_since_release()),
                       band=state.band, count=state.count, restarts=state.restarts,
                       lost_lock_events=state.lost_lock_events, ref_lost_events=state.ref_lost_events,
                       log=firmware.lines, errors=firmware.errors)
        assert not firmware.errors, f"callback errors {firmware.errors}"
        assert result == 0, f"kowlane_bringup_start returned {result}"
        assert harness.level("locked") == 1, "locked low after the bring-up returned"
        assert state.restarts == 0, "the bring-up restarted the search"
        assert state.lost_lock_events == 0 and state.ref_lost_events == 0, \
            "lost_lock or ref_lost set during a clean start"
    finally:
        record("bringup", figures)


# kept band short of the target, the band beside it locks

# Lock in the other band comes after the kept band's whole attempt (65.5 us), the
# recentring and at least one window, so at least 70 us after ACQUIRE starts.
SECOND_BAND_S = 70e-6


@cocotb.test(timeout_time=700, timeout_unit="us")
async def bringup_other_band(dut):
    figures = {}
    try:
        params, kept, other = kept_band_short(corner_params("tt"))
        low, high = min(params.pump["drops"]), max(params.pump["drops"])
        reach = max(params.f(kept, low + k * (high - low) / 40) for k in range(41))
        figures.update(kept=kept, other=other, kept_reach_mhz=round(reach / 1e6, 2),
                       other_at_vmid_mhz=round(params.f(other, params.vmid_drop_v) / 1e6, 2))
        assert reach < params.target_hz, f"band {kept} reaches {reach / 1e6:.2f} MHz"

        harness, firmware, result = await bring_up(dut, params)
        state = firmware.state
        lock_time = harness.locked_since_release()
        started = harness.rises("cal")
        calibrated = harness.falls("cal", started[0]) if started else []
        searched = [value for t, value in harness.transitions["band"] if calibrated and t <= calibrated[0]]
        figures.update(result=result, searched_band=searched[-1] if searched else None,
                       band=harness.level("band"), band_read=state.band, lock_time_us=microseconds(lock_time),
                       restarts=state.restarts, log=firmware.lines, errors=firmware.errors)
        assert not firmware.errors, f"callback errors {firmware.errors}"
        assert figures["searched_band"] == kept, \
            f"the search kept band {figures['searched_band']}, not band {kept}, so the case can't tell"
        assert result == 0, f"kowlane_bringup_start returned {result}"
        assert state.restarts == 0, "the bring-up restarted the search before the other band was tried"
        assert harness.level("locked") == 1, "locked low after the bring-up returned"
        assert figures["band"] == other, f"locked in band {figures['band']}, not band {other}"
        assert state.band == other, f"the bring-up reports band {state.band} after locking in band {other}"
        assert lock_time is not None and lock_time >= SECOND_BAND_S, "locked before the other band's attempt"
    finally:
        record("bringup_other_band", figures)


# reference loss

@cocotb.test(timeout_time=600, timeout_unit="us")
async def reference_loss(dut):
    figures = {}
    try:
        params = corner_params("tt")
        harness, firmware, result = await bring_up(dut, params)
        assert result == 0, f"kowlane_bringup_start returned {result}"
        band = harness.level("band")

        lost_before = firmware.state.lost_lock_events
        ref_lost_before = firmware.state.ref_lost_events
        supervisor = cocotb.start_soon(firmware.supervise(60))
        await harness.wait(5e-6)
        stop_ps = harness.now_ps()
        vctrl_at_stop = harness.loop.state()["vctrl"]
        harness.stop_reference()
        await harness.wait(10e-6)
        held = harness.loop.state()
        vctrl_at_return = held["vctrl"]
        harness.start_reference()
        return_ps = harness.now_ps()
        relocked = await harness.wait_until(lambda: harness.level("locked") == 1, LOCK_BUDGET_S)
        relock_ps = harness.now_ps()
        await supervisor

        falls = harness.falls("locked", stop_ps)
        pump_off = harness.falls("cp_en", stop_ps)
        figures.update(
            drop_after_stop_ns=(falls[0] - stop_ps) / 1e3 if falls else None,
            pump_off_after_stop_ns=(pump_off[0] - stop_ps) / 1e3 if pump_off else None,
            vctrl_move_mv=1e3 * (vctrl_at_return - vctrl_at_stop),
            held_frequency_error_pct=100 * (held["osc_hz"] / params.target_hz - 1),
            relock_us=(relock_ps - return_ps) * PS * 1e6 if relocked else None,
            lost_lock_events=firmware.state.lost_lock_events - lost_before,
            ref_lost_events=firmware.state.ref_lost_events - ref_lost_before,
            restarts=firmware.state.restarts,
            cal_rises=len(harness.rises("cal", stop_ps)),
            band_after=harness.level("band"), band_before=band,
            log=firmware.lines, errors=firmware.errors)
        assert not firmware.errors, f"callback errors {firmware.errors}"
        assert falls and falls[0] < return_ps, "locked did not fall while the reference was stopped"
        assert pump_off and pump_off[0] < return_ps, "cp_en stayed high while the reference was stopped"
        assert relocked, "no relock within 40 us of the reference's return"
        assert figures["lost_lock_events"] >= 1, "lost_lock was not seen set after the stop"
        assert figures["ref_lost_events"] >= 1, "ref_lost was not seen set after the stop"
        assert firmware.state.restarts == 0, "the bring-up restarted the search"
        assert figures["cal_rises"] == 0, "the logic searched again"
        assert band == figures["band_after"], "the band changed"
        assert harness.level("locked") == 1, "locked low at the end"
    finally:
        record("reference_loss", figures)


# band chosen at one temperature end, ring moved to the other

async def temperature(dut, name, first, second):
    figures = {"from": first, "to": second}
    try:
        start_params, end_params = corner_params(first), corner_params(second)
        harness, firmware, result = await bring_up(dut, start_params)
        assert result == 0, f"no lock at {first} (bring-up returned {result})"
        band = harness.level("band")
        move_ps = harness.now_ps()

        # The ring moves in eight steps over 16 us while the bring-up code watches.
        # Its restart on cal_fail is the only way back to a search.
        finished = []
        supervisor = cocotb.start_soon(firmware.supervise_until(lambda: finished, 300))
        for step in range(1, 9):
            harness.set_params(blended(start_params, end_params, step / 8))
            await harness.wait(2e-6)
        await harness.wait_until(lambda: harness.locked_for(10e-6), 250e-6)
        finished.append(True)
        await supervisor

        falls = harness.falls("locked", move_ps)
        if harness.level("locked") != 1:
            outcome = "lost"
        elif not falls:
            outcome = "held"
        elif harness.rises("cal", move_ps):
            outcome = "regained after a search"
        else:
            outcome = "regained in the same band"
        figures.update(band_before=band, band_after=harness.level("band"), outcome=outcome,
                       vctrl=harness.loop.state()["vctrl"], falls=len(falls),
                       restarts=firmware.state.restarts, log=firmware.lines, errors=firmware.errors)
        assert harness.level("locked") == 1, "lock neither held nor regained"
        assert harness.locked_for(10e-6), "lock not held for 10 us at the end"
    finally:
        record(name, figures)


@cocotb.test(timeout_time=600, timeout_unit="us")
async def temperature_cold_to_hot(dut):
    await temperature(dut, "temperature_cold_to_hot", "ff_cold", "ss_hot")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def temperature_hot_to_cold(dut):
    await temperature(dut, "temperature_hot_to_cold", "ss_hot", "ff_cold")


# band override

@cocotb.test(timeout_time=400, timeout_unit="us")
async def band_override(dut):
    figures = {}
    try:
        # ss_hot, with BAND set to the band nearest 500 MHz at vmid
        params = corner_params("ss_hot")
        right = params.nearest_band()
        harness = closed_loop(dut, params)
        apb = ApbMaster(dut)
        await harness.start()
        await apb.write(CTRL, OVERRIDE)
        await apb.write(BAND, right)
        enable_ps = harness.now_ps()
        await apb.write(CTRL, ENABLE | OVERRIDE)
        await harness.wait_until(lambda: harness.level("locked") == 1, 200e-6)
        lock_time = harness.locked_since_release()

        bands = sorted({value for t, value in harness.transitions["band"] if t > enable_ps + 64000})
        cal_rises, cal_falls = harness.rises("cal", enable_ps), harness.falls("cal", enable_ps)
        cal_ns = (cal_falls[0] - cal_rises[0]) / 1e3 if cal_rises and cal_falls else None
        figures.update(band=right, bands_seen=bands, lock_time_us=microseconds(lock_time),
                       cal_ns=cal_ns, band_read=await apb.read(BAND))
        assert lock_time is not None and lock_time <= LOCK_BUDGET_S, "no lock within 40 us"
        assert bands in ([], [right]), f"bands {bands} in use, override {right}"
        assert harness.level("band") == right, "band output differs from BAND"
        assert figures["band_read"] == right, "BAND reads another band"

        # START alone is 48 cycles (1536 ns), a search and CHECK would keep cal high for 9.2 us
        assert cal_ns is not None and cal_ns <= 2000, f"cal high for {cal_ns} ns, so a search ran"
    finally:
        record("band_override", figures)


# registers

@cocotb.test(timeout_time=400, timeout_unit="us")
async def registers(dut):
    figures = {"checks": {}}
    checks = figures["checks"]
    try:
        params = corner_params("tt")
        harness = closed_loop(dut, params)
        apb = ApbMaster(dut)
        await harness.start()

        # reset values
        reset = {CTRL: 0, BAND: 0, STATUS: 0, COUNT: 0, CHECKWIN: CHECKWIN_RESET, ID: ID_VALUE}
        for address, value in reset.items():
            checks[f"reset_{address}"] = (await apb.read(address)) == value

        # read-back and read-only
        await apb.write(CHECKWIN, 0x5A)
        checks["checkwin_readback"] = (await apb.read(CHECKWIN)) == 0x5A
        await apb.write(CHECKWIN, CHECKWIN_RESET)
        await apb.write(ID, 0x00)
        checks["id_read_only"] = (await apb.read(ID)) == ID_VALUE
        await apb.write(COUNT, 0xFF)
        checks["count_read_only"] = (await apb.read(COUNT)) == 0
        await apb.write(STATUS, 0xFF)
        checks["status_read_only"] = (await apb.read(STATUS)) == 0
        await apb.write(CTRL, OVERRIDE | RESTART)
        checks["ctrl_restart_reads_0"] = (await apb.read(CTRL)) == OVERRIDE
        await apb.write(BAND, 5)
        checks["band_readback"] = (await apb.read(BAND)) == 5
        await apb.write(CTRL, 0)

        # sticky bits from a short reference stop after lock
        await apb.write(CTRL, OVERRIDE)
        await apb.write(BAND, params.nearest_band())
        await apb.write(CTRL, ENABLE | OVERRIDE)
        locked = await harness.wait_until(lambda: harness.level("locked") == 1, 200e-6)
        checks["locked"] = locked
        harness.stop_reference()
        await harness.wait(2e-6)
        harness.start_reference()
        await harness.wait(1e-6)
        status = await read_status(apb)
        checks["sticky_set"] = status & (LOST_LOCK | REF_LOST) == LOST_LOCK | REF_LOST
        await apb.write(STATUS, 0)
        checks["sticky_kept_on_0"] = (await read_status(apb)) & (LOST_LOCK | REF_LOST) == LOST_LOCK | REF_LOST
        await apb.write(STATUS, LOST_LOCK)
        status = await read_status(apb)
        checks["w1c_lost_lock"] = status & (LOST_LOCK | REF_LOST) == REF_LOST
        await apb.write(STATUS, REF_LOST)
        checks["w1c_ref_lost"] = (await read_status(apb)) & (LOST_LOCK | REF_LOST) == 0

        failed = [name for name, good in checks.items() if not good]
        figures["failed"] = failed
        assert not failed, f"register checks failed: {failed}"
    finally:
        record("registers", figures)
