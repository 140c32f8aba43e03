"""Cases of the logic bench"""

import copy
import math

import cocotb
from cocotb.handle import HierarchyObject
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.oscillator import Oscillator
from model.params import check
from model.phase import COMPLIANCE_V
from wtr.icptab import icp_for
from tb.harness import (BAND, COUNT, CTRL, ICPTAB, ICPTAB0, ICPTAB1, ICPTAB2, ICPTAB3, ICPTAB_UPPER, NDIV,
                        PERIOD_PS, STATUS, STATES, TYPICAL, Bench, load, package_value, scaled)

REFERENCE_S = PERIOD_PS * 1e-12
WINDOW_S = 32 * REFERENCE_S
HANDOVER_CYCLES = package_value("HANDOVER_CYCLES")
SLIP_WINDOWS = package_value("SLIP_WINDOWS")
PROVEN_CYCLES = package_value("PROVEN_CYCLES")
FOLLOW_CYCLES = package_value("FOLLOW_WINDOWS") * package_value("WINDOW_CYCLES")
SEARCH_PERIODS = []


class Checks:
    def __init__(self):
        self.problems = []
        self.facts = []

    def expect(self, condition, text):
        if not condition:
            self.problems.append(text)
        return bool(condition)

    def note(self, text):
        self.facts.append(text)


def case(title):
    """A bench case: it prints its result, and a failed check fails the test."""
    def wrap(body):
        async def run(dut):
            print(f"case {title}: running", flush=True)
            checks = Checks()
            try:
                bench = await body(dut, checks)
            except Exception as error:
                print(f"case {title}: FAIL ({type(error).__name__}: {error})", flush=True)
                raise
            checks.problems += bench.violations
            checks.expect(bench.mismatches() == 0,
                          f"the shadow copy's outputs differed {bench.mismatches()} times")
            SEARCH_PERIODS.extend(bench.search_periods)
            facts = f" ({', '.join(checks.facts)})" if checks.facts else ""
            if checks.problems:
                print(f"case {title}: FAIL{facts}", flush=True)
                for problem in checks.problems:
                    print(f"    {problem}", flush=True)
                raise AssertionError(f"{title}: {checks.problems[0]}")
            print(f"case {title}: pass{facts}", flush=True)
        run.__name__ = body.__name__
        return cocotb.test(name=body.__name__)(run)
    return wrap


# Shared steps

async def cold_lock(dut, checks, n=16, params=None, temp_c=None, limit_s=20e-6):
    """Reset, program and enable; the bench once lock is reached (or the limit passed)."""
    bench = await Bench.start(dut, params, temp_c)
    await bench.configure(n=n)
    locked = await bench.wait_lock(limit_s)
    checks.expect(locked, f"no lock within {limit_s * 1e6:.0f} us at N = {n}")
    bench.lock_s = bench.now_s() - bench.release_s
    await bench.wait_state("LOCKED", 2 * REFERENCE_S)
    return bench


def ring_on_target(bench, n):
    return abs(bench.macro.f_ring_hz / (n * 250e6) - 1) < 1e-3


def tmr_instances(scope):
    """Every triplicated register below scope."""
    found = []
    for child in scope:
        if not isinstance(child, HierarchyObject):
            continue
        try:
            child.copy_a
        except AttributeError:
            found += tmr_instances(child)
        else:
            found.append(child)
    return found


async def flip_every_register(bench, checks):
    """Invert one copy of each triplicated register of the shadow, one register a cycle."""
    registers = tmr_instances(bench.dut.with_shadow.shadow)
    checks.expect(len(registers) > 40, f"only {len(registers)} triplicated registers found")
    for index, register in enumerate(registers):
        await FallingEdge(bench.dut.clk_ref)
        copy = getattr(register, ("copy_a", "copy_b", "copy_c")[index % 3])
        width = len(copy)
        copy.value = ~int(copy.value) & ((1 << width) - 1)
    return len(registers)


def stronger_drift(params, power):
    """A copy whose ring moves with temperature as the measured one raised to a power.

    The measured tt ring keeps the 4.0 GHz control inside the window from -40 to 125 C, so a
    drift case takes a ring whose frequency ratio to 25 C is that of the table squared.
    """
    drifting = copy.deepcopy(params)
    osc = drifting["osc"]
    home = osc["temps_c"].index(25.0)

    def bent(rows, base):
        return [b * (a / b) ** power for a, b in zip(rows, base)]

    for index in range(len(osc["temps_c"])):
        if index == home:
            continue
        osc["f_hz"][index] = [row if row is None or osc["f_hz"][home][code] is None
                              else bent(row, osc["f_hz"][home][code])
                              for code, row in enumerate(osc["f_hz"][index])]
        osc["f_mid_hz"][index] = bent(osc["f_mid_hz"][index], osc["f_mid_hz"][home])
        for rows in osc["f_split_hz"].values():
            rows[index] = bent(rows[index], rows[home])
    return check(drifting)


def between(params, low_code, share):
    """Oscillator scale that puts the 4.0 GHz target share of the way from low_code to the next."""
    row = params["osc"]["f_mid_hz"][params["osc"]["temps_c"].index(25.0)]
    fast, slow = row[low_code], row[low_code + 1]
    return 4.0e9 / (fast * (slow / fast) ** share)


# Cold lock

async def lock_at(dut, checks, n):
    bench = await cold_lock(dut, checks, n=n)
    pins = bench.pins
    checks.expect(bench.lock_s <= 5e-6, f"lock took {bench.lock_s * 1e6:.2f} us")
    checks.expect(ring_on_target(bench, n), f"ring at {bench.macro.f_ring_hz / 1e9:.4f} GHz")
    checks.expect(pins["bypass"] == 0, "clk_out is not on the ring in lock")
    checks.expect("SEARCH" in bench.events_since(0), "no band search ran")
    checks.note(f"lock {bench.lock_s * 1e6:.2f} us after rst_n, band {pins['band_a']}/{pins['band_b']}, "
                f"icp {pins['icp']}")
    return bench


@case("cold lock at N = 10")
async def cold_lock_n10(dut, checks):
    return await lock_at(dut, checks, 10)


@case("cold lock at N = 13")
async def cold_lock_n13(dut, checks):
    return await lock_at(dut, checks, 13)


@case("cold lock at N = 16")
async def cold_lock_n16(dut, checks):
    return await lock_at(dut, checks, 16)


# Band search at the edges of the table

PARAMS = load(TYPICAL)
BETWEEN = between(PARAMS, 2, 0.6)


@case(f"target between codes 2 and 3, nearer 3 (oscillator table x{BETWEEN:.4f})")
async def target_between_codes(dut, checks):
    bench = await cold_lock(dut, checks, n=16, params=scaled(BETWEEN))
    checks.expect(bench.pins["band_a"] == 3 and bench.pins["band_b"] == 3,
                  f"kept band {bench.pins['band_a']}/{bench.pins['band_b']}, not the nearer 3")
    checks.expect(ring_on_target(bench, 16), "ring off target in lock")
    count, _ = await bench.read(COUNT)
    checks.note(f"band {bench.pins['band_a']}, count {count & 0xFF} of 64, lock {bench.lock_s * 1e6:.2f} us")
    return bench


async def beyond_end(dut, checks, n, factor, end):
    bench = await Bench.start(dut, scaled(factor))
    await bench.configure(n=n)
    failed = await bench.until(lambda b: b.pins["cal_fail"] == 1, 12e-6)
    checks.expect(failed, "no CAL_FAIL")
    took = bench.now_s() - bench.release_s
    status = await bench.status()
    checks.expect(status["cal_fail"] == 1 and status["end"] == end, f"STATUS names end {status['end']}")
    checks.expect(took < 2.5e-6, f"CAL_FAIL after {took * 1e6:.2f} us, not from the search")
    checks.expect(bench.pins["bypass"] == 1 and bench.pins["vco_en"] == 0, "clk_out not on the reference")
    checks.note(f"CAL_FAIL at {end} after {took * 1e6:.2f} us")
    return bench


@case("target beyond code 0 at N = 16 (oscillator table x0.60)")
async def target_beyond_fast_end(dut, checks):
    return await beyond_end(dut, checks, 16, 0.60, "code 0")


@case("target beyond code 15 at N = 10 (oscillator table x1.70)")
async def target_beyond_slow_end(dut, checks):
    return await beyond_end(dut, checks, 10, 1.70, "code 15")


BEYOND_FAST = 4.0e9 / 1.11 / PARAMS["osc"]["f_mid_hz"][PARAMS["osc"]["temps_c"].index(25.0)][0]


@case(f"lock at code 0 with the window flag set (oscillator table x{BEYOND_FAST:.4f})")
async def lock_at_end_code(dut, checks):
    bench = await cold_lock(dut, checks, n=16, params=scaled(BEYOND_FAST))
    await bench.wait(2e-6)
    status = await bench.status()
    checks.expect(status["band_a"] == 0 and status["band_b"] == 0, "the end code did not hold")
    checks.expect(status["window_high"] == 1, "window flag vhi not reported")
    checks.expect(status["at_end"] == 1, "end-code flag not reported")
    checks.expect(status["lock"] == 1 and status["lol"] == 0, "lock did not hold")
    checks.note(f"vctrl {bench.macro.vctrl_a:.3f} V, band 0 held, vhi and end flag in STATUS")
    return bench


# Mode changes

@case("NDIV write while locked (16 to 12)")
async def ndiv_write_locked(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    start = bench.now_s()
    checks.expect(await bench.write(NDIV, 12) == 0, "NDIV write refused")
    await ReadOnly()
    checks.expect(bench.pins["bypass"] == 1, "clk_out not on the reference at once")
    await bench.wait_state("SEARCH", 1e-6)
    locked = await bench.wait_lock(20e-6)
    checks.expect(locked and ring_on_target(bench, 12), "no lock at N = 12")
    checks.expect("SEARCH" in bench.events_since(start), "no new search")
    checks.note(f"lock at N = 12 {(bench.now_s() - start) * 1e6:.2f} us after the write")
    return bench


@case("band-hold at code 2: two extra div_clk edges, loss of lock, a slip while unlocked, lock returns")
async def band_hold_slip(dut, checks):
    bench = await Bench.start(dut)
    await bench.configure(n=16, mode="band-hold", band=(2, 2))
    checks.expect(await bench.wait_lock(10e-6), "no lock in band-hold")
    checks.expect("SEARCH" not in bench.events_since(0), "band-hold ran a search")
    await bench.wait(4 * WINDOW_S)

    # two extra edges: the running count reaches two
    macro = bench.macro
    macro.add_div_edge(macro.time + REFERENCE_S / 2)
    await bench.clocks(2)
    macro.add_div_edge(macro.time + REFERENCE_S / 2)
    lost = await bench.until(lambda b: b.pins["lock"] == 0, 2 * WINDOW_S)
    checks.expect(lost, "two extra edges did not lose lock")

    # one more edge while unlocked leaves a held error of one
    await bench.clocks(40)
    macro.add_div_edge(macro.time + REFERENCE_S / 2)
    start = bench.now_s()
    back = await bench.wait_lock(1.5e-6)
    checks.expect(back, "lock did not return within 1.5 us of the slip")
    back_s = bench.now_s() - start
    states = bench.events_since(start)
    checks.expect("BIAS" not in states and "CLOSE" not in states, "lock returned only through a new close")
    status = await bench.status()
    checks.expect(status["band_a"] == 2 and status["band_b"] == 2, "band-hold codes moved")
    checks.expect(status["lol"] == 1, "sticky loss of lock not set")
    if back:
        checks.note(f"lock back {back_s * 1e6:.2f} us after the slip, model slips {macro.slips}")
    return bench


@case("one extra and one missing div_clk edge in lock, and an extra edge for the logic alone")
async def extra_and_missing_edge(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    start = bench.now_s()
    macro = bench.macro

    # the macro's own faults: the detector sees them too and pulls the cycle back
    macro.add_div_edge(macro.time + REFERENCE_S / 2)
    await bench.wait(3 * WINDOW_S)
    macro.drop_div_edge()
    await bench.wait(3 * WINDOW_S)
    status = await bench.status()
    count, _ = await bench.read(COUNT)
    checks.expect(count >> 12 & 0x1F == 0, "running count error not back to zero")
    slips = status["slips"]

    # a pulse on div_clk alone is a held error of one: one slip, lock kept
    bench.logic_edge(macro.time + REFERENCE_S / 2)
    await bench.wait(3 * WINDOW_S)
    status = await bench.status()
    checks.expect(status["slips"] == slips + 1,
                  f"STATUS counts {status['slips'] - slips} slips for one extra pulse")
    checks.expect("lock lost" not in bench.events_since(start), "lock was lost")
    checks.expect(status["lol"] == 0 and bench.pins["bypass"] == 0, "loss of lock or bypass")
    checks.note(f"slips in STATUS {slips} for the macro's faults and {status['slips'] - slips} for the "
                f"logic's pulse, model slips {macro.slips}")
    return bench


@case("loss of lock with div_clk gone: vco_en pulse, then a new search")
async def div_clk_gone(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    start = bench.now_s()
    bench.ring_stuck = True
    lost = await bench.until(lambda b: b.pins["lock"] == 0, 40 * REFERENCE_S)
    checks.expect(lost, "no loss of lock with div_clk gone")
    checks.expect(bench.pins["lol"] == 1, "sticky loss of lock not set")
    low = await bench.until(lambda b: b.pins["vco_en"] == 0, 24 * REFERENCE_S)
    checks.expect(low, "vco_en was not pulsed low")
    checks.expect(bench.now_s() - start <= 20 * REFERENCE_S, "vco_en fell late")
    fell = bench.now_s()
    await bench.until(lambda b: b.pins["vco_en"] == 1, 1e-6)
    pulse = bench.now_s() - fell
    checks.expect(pulse >= 8 * REFERENCE_S, f"vco_en pulse of {pulse * 1e9:.0f} ns")
    relocked = await bench.wait_lock(10e-6)
    states = bench.events_since(start)
    checks.expect(relocked, "no lock after the restart")
    checks.expect("RESTART" in states and "SEARCH" in states, f"sequence {states}")
    checks.note(f"vco_en low for {pulse * 1e9:.0f} ns, lock again {(bench.now_s() - start) * 1e6:.2f} us "
                f"after the ring stopped")
    return bench


async def enter_bypass(bench, checks):
    await bench.write(CTRL, 1 | 2 << 1)
    checks.expect(await bench.until(lambda b: b.pins["bypass"] == 1, 2 * REFERENCE_S),
                  "bypass not raised at once")
    raised = bench.cycle
    await bench.until(lambda b: b.pins["vco_en"] == 0, 20 * REFERENCE_S)
    handover = bench.cycle - raised
    checks.expect(bench.pins["vco_en"] == 0, "vco_en never fell in bypass")
    checks.expect(1 <= handover <= 10, f"vco_en fell {handover} cycles after bypass")
    await bench.wait(0.5e-6)
    checks.expect(bench.state() == "BYPASS" and bench.pins["bypass"] == 1, "left bypass")
    return handover


async def leave_bypass(bench, checks):
    start = bench.now_s()
    await bench.write(CTRL, 1)
    relocked = await bench.wait_lock(10e-6)
    checks.expect(relocked and "BIAS" in bench.events_since(start), "no cold lock after bypass")
    return bench.now_s() - start


@case("bypass entered and left")
async def bypass_enter_leave(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    handover = await enter_bypass(bench, checks)
    took = await leave_bypass(bench, checks)
    checks.note(f"vco_en fell {handover} cycles after bypass, lock {took * 1e6:.2f} us after leaving")
    return bench


@case("bypass entered with the ring stopped, then left")
async def bypass_ring_stopped(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    bench.ring_stuck = True
    start = bench.now_s()
    await bench.clocks(12)
    handover = await enter_bypass(bench, checks)
    checks.expect(handover < 8, f"vco_en waited {handover} cycles for a stopped ring")
    checks.expect("RESTART" not in bench.events_since(start), "the ring was restarted, not bypassed")
    took = await leave_bypass(bench, checks)
    checks.note(f"vco_en fell {handover} cycles after bypass, lock {took * 1e6:.2f} us after leaving")
    return bench


@case("reset asserted in LOCKED")
async def reset_in_lock(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    await FallingEdge(dut.clk_ref)
    bench.reset_asserted = True
    dut.rst_n.value = 0
    await ReadOnly()
    outputs = {name: int(getattr(dut, name).value) for name in
               ("bypass", "vco_en", "bias_en", "pfd_en", "div_rst", "lock")}
    checks.expect(outputs == {"bypass": 1, "vco_en": 0, "bias_en": 0, "pfd_en": 0, "div_rst": 1, "lock": 0},
                  f"outputs in reset {outputs}")
    await bench.clocks(4)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    await bench.clocks(8)
    control, _ = await bench.read(CTRL)
    checks.expect(control == 0 and bench.state() == "RESET" and bench.pins["bypass"] == 1,
                  "not idle after reset")
    checks.note("bypass up and vco_en down without a clock edge")
    return bench


@case("disable in LOCKED")
async def disable_in_lock(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    await bench.write(CTRL, 0)
    await bench.until(lambda b: b.pins["bypass"] == 1, 2 * REFERENCE_S)
    pins = bench.pins
    checks.expect(pins["bypass"] == 1 and pins["vco_en"] == 0 and pins["bias_en"] == 0,
                  "bypass, vco_en and bias_en not changed together")
    checks.expect(bench.state() == "RESET", f"state {bench.state()} after disable")
    checks.expect(await bench.until(lambda b: b.pins["lock"] == 0, REFERENCE_S), "lock held after disable")
    return bench


@case("band-hold at code 15 with N = 16: two acquisition time-outs, then CAL_FAIL")
async def acquire_timeouts(dut, checks):
    bench = await Bench.start(dut)
    await bench.configure(n=16, mode="band-hold", band=(15, 15))
    failed = await bench.until(lambda b: b.pins["cal_fail"] == 1, 8e-6)
    took = bench.now_s() - bench.release_s
    checks.expect(failed, "no CAL_FAIL")
    states = bench.events_since(0)
    checks.expect(states.count("ACQUIRE") == 2 and "SEARCH" not in states, f"sequence {states}")
    status = await bench.status()
    checks.expect(status["end"] == "none" and status["band_a"] == 15, f"STATUS {status}")
    checks.note(f"CAL_FAIL after {took * 1e6:.2f} us")
    return bench


@case("mode changes in lock: normal, band-hold, bypass, band-hold, normal")
async def mode_changes(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    band = bench.pins["band_a"]
    start = bench.now_s()

    # band-hold on the present codes keeps lock
    await bench.write(BAND, band | band << 4)
    await bench.write(CTRL, 1 | 1 << 1)
    await bench.wait(4 * WINDOW_S)
    checks.expect(bench.pins["lock"] == 1 and bench.state() == "LOCKED", "band-hold lost lock")
    held = bench.now_s()

    # bypass and back to band-hold: a cold lock without a search
    await enter_bypass(bench, checks)
    left = bench.now_s()
    await bench.write(CTRL, 1 | 1 << 1)
    checks.expect(await bench.wait_lock(10e-6), "no lock in band-hold after bypass")
    checks.expect("SEARCH" not in bench.events_since(left), "band-hold searched after bypass")

    # back to normal keeps lock
    await bench.wait_state("LOCKED", 1e-6)
    await bench.write(CTRL, 1)
    await bench.wait(4 * WINDOW_S)
    checks.expect(bench.pins["lock"] == 1 and bench.pins["band_a"] == band, "normal mode lost lock or band")
    checks.expect("lock lost" not in [text for when, text in bench.events if start <= when < held],
                  "lock lost entering band-hold")
    return bench


# Drift

def steps(bench, since):
    return [(when, text) for when, text in bench.events if when >= since and text.startswith("band_")]


@case("drift steps up and down in lock (25 to 125 to -40 C, twice the measured ring drift)")
async def drift_up_down(dut, checks):
    bench = await cold_lock(dut, checks, n=16, params=stronger_drift(PARAMS, 2))
    start = bench.now_s()
    bench.ramp = (start, 4e-6, 25.0, 125.0)
    follow = await bench.until(lambda b: b.pins["band_b"] != 2, 8e-6)
    checks.expect(follow, "heating stepped no band")
    first = steps(bench, start)
    checks.expect([text for _, text in first][:2] == ["band_a 2 -> 1", "band_b 2 -> 1"],
                  f"heating steps {[text for _, text in first]}")
    if len(first) >= 2:
        follow = first[1][0] - first[0][0]
        checks.expect(follow >= 2 * WINDOW_S - REFERENCE_S / 2,
                      f"band_b followed after {follow * 1e9:.0f} ns")
        checks.note(f"band_b followed {follow * 1e9:.0f} ns after band_a")

    # cool: the step back waits out the 20 us after the first step
    cooling = bench.now_s()
    bench.ramp = (cooling, 4e-6, 125.0, -40.0)
    back = await bench.until(lambda b: b.pins["band_b"] == 2, 26e-6)
    checks.expect(back, "cooling stepped no band back")
    second = steps(bench, start)[2:]
    checks.expect([text for _, text in second][:2] == ["band_a 1 -> 2", "band_b 1 -> 2"],
                  f"cooling steps {[text for _, text in second]}")
    if first and second:
        checks.expect(second[0][0] - first[0][0] >= 20e-6, "a step went back within 20 us")
    checks.expect(bench.pins["lol"] == 0 and bench.pins["lock"] == 1, "lock lost while drifting")
    if first and second:
        checks.note(f"faster step at {first[0][0] * 1e6:.2f} us, slower step "
                    f"{(second[0][0] - first[0][0]) * 1e6:.2f} us later")
    return bench


@case("pump column follows the control across the window's middle both ways in lock (N = 13, 25 to 90 to 25 C)")
async def column_across_middle(dut, checks):
    bench = await cold_lock(dut, checks, n=13)
    middle = bench.macro.window_levels["vmid_v"]
    band = (bench.pins["band_a"], bench.pins["band_b"])
    checks.expect(bench.macro.vctrl_a < middle and bench.pins["icp"] == icp_for(*band),
                  f"locked at {bench.macro.vctrl_a:.3f} V, not in the lower column")

    # heat: the control rises through the middle, and the column follows
    start = bench.now_s()
    bench.ramp = (start, 4e-6, 25.0, 90.0)
    up = await bench.until(lambda b: b.pins["icp"] == icp_for(*band, upper=True), 8e-6)
    checks.expect(up, f"no upper column by {bench.macro.vctrl_a:.3f} V")
    checks.expect((await bench.status())["upper"] == 1 or not up, "STATUS does not report the upper column")
    raised = bench.now_s()

    # cool back: the column returns
    await bench.wait(2e-6)
    bench.ramp = (bench.now_s(), 4e-6, 90.0, 25.0)
    down = await bench.until(lambda b: b.pins["icp"] == icp_for(*band), 8e-6)
    checks.expect(down, f"no lower column back by {bench.macro.vctrl_a:.3f} V")
    checks.expect((await bench.status())["upper"] == 0, "STATUS still reports the upper column")
    status = await bench.status()
    checks.expect(status["lock"] == 1 and status["lol"] == 0 and status["slips"] == 0,
                  f"lock {status['lock']}, lol {status['lol']}, {status['slips']} slips across the middle")
    checks.expect((bench.pins["band_a"], bench.pins["band_b"]) == band, "a band stepped")
    if up and down:
        checks.note(f"upper column {(raised - start) * 1e6:.2f} us into heating, lower again at "
                    f"{bench.macro.vctrl_a:.3f} V, 0 slips")
    return bench


# Single upsets

@case("one copy of each triplicated register flipped mid-search")
async def flips_in_search(dut, checks):
    bench = await Bench.start(dut)
    await bench.configure(n=16)
    await bench.wait_state("SEARCH", 2e-6)
    await bench.clocks(80)
    count = await flip_every_register(bench, checks)
    checks.expect(await bench.wait_lock(10e-6), "no lock after the flips")
    checks.note(f"{count} registers")
    return bench


@case("one copy of each triplicated register flipped mid-drift (twice the measured ring drift)")
async def flips_in_drift(dut, checks):
    bench = await cold_lock(dut, checks, n=16, params=stronger_drift(PARAMS, 2))
    bench.ramp = (bench.now_s(), 4e-6, 25.0, 125.0)
    stepped = await bench.until(lambda b: b.pins["band_a"] != 2, 8e-6)
    checks.expect(stepped, "no drift step")
    count = await flip_every_register(bench, checks)
    await bench.wait(1e-6)
    checks.note(f"{count} registers")
    return bench


@case("one copy of each triplicated register flipped in lock")
async def flips_in_lock(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    count = await flip_every_register(bench, checks)
    await bench.wait(4 * WINDOW_S)
    checks.expect(bench.pins["lock"] == 1, "lock lost")
    checks.note(f"{count} registers")
    return bench


# Registers

@case("bad register writes answer PSLVERR and change nothing")
async def bad_writes(dut, checks):
    bench = await Bench.start(dut)
    await bench.configure(n=13, band=(4, 5), enable=False)
    writable = (CTRL, NDIV, BAND)

    async def snapshot():
        return [(await bench.read(address))[0] for address in writable]

    before = await snapshot()
    bad = [(NDIV, 9), (NDIV, 17), (NDIV, 0), (NDIV, 0x1000C), (CTRL, 3 << 1 | 1), (CTRL, 1 << 5 | 1),
           (BAND, 5 | 8 << 4), (BAND, 15 << 4), (BAND, 0x100 | 4 | 4 << 4), (STATUS, 0),
           (ICPTAB0, 0), (ICPTAB1, 0), (COUNT, 0), (ICPTAB2, 1), (ICPTAB3, 1), (0x3C, 1), (0x02, 1)]
    for address, data in bad:
        checks.expect(await bench.write(address, data) == 1, f"write {data:#x} to {address:#04x} accepted")
    checks.expect(await snapshot() == before, "a refused write changed a register")
    checks.expect((await bench.read(0x24))[1] == 1, "read of an unmapped address accepted")

    # the range ends are accepted
    for value in (10, 16):
        checks.expect(await bench.write(NDIV, value) == 0, f"NDIV {value} refused")
        checks.expect((await bench.read(NDIV))[0] == value, f"NDIV {value} not read back")

    # the table reads back in code order
    low, _ = await bench.read(ICPTAB0)
    high, _ = await bench.read(ICPTAB1)
    table = [(low | high << 32) >> 4 * code & 0xF for code in range(16)]
    checks.expect(table == ICPTAB, f"ICPTAB reads {table}")
    low, _ = await bench.read(ICPTAB2)
    high, _ = await bench.read(ICPTAB3)
    table = [(low | high << 32) >> 4 * code & 0xF for code in range(16)]
    checks.expect(table == ICPTAB_UPPER, f"ICPTAB_UPPER reads {table}")
    checks.expect(not bench.pins["bias_en"] and bench.state() == "RESET", "a write started the macro")
    checks.note(f"{len(bad)} refused writes")
    return bench


# Frequency errors in lock

def ring_period_s(n):
    return 1 / (n * 250e6)


async def div_clk_off(dut, checks, factor):
    """div_clk from a free-running source factor times the reference, from lock until the loss."""
    bench = await cold_lock(dut, checks, n=16)
    await bench.wait(2 * WINDOW_S)
    before = await bench.status()
    start = bench.now_s()
    bench.free_running(factor)
    lost = await bench.until(lambda b: b.pins["lock"] == 0, (SLIP_WINDOWS + 8) * WINDOW_S)
    windows = (bench.now_s() - start) / WINDOW_S
    checks.expect(lost, f"lock held {windows:.0f} windows with div_clk {abs(factor - 1) * 100:.1f} % off")

    # Expect the loss within the second slip: the first comes within one slip period.
    slip_windows = 1 / abs(factor - 1) / 32
    checks.expect(windows <= 2 * slip_windows + 2, f"lock lost after {windows:.1f} windows")
    await bench.clocks(2)
    status = await bench.status()
    checks.expect(status["lol"] == 1, "sticky loss of lock not set")
    checks.expect(bench.pins["bypass"] == 1, "clk_out left on the ring")
    slips = (status["slips"] - before["slips"]) % 16
    checks.expect(slips == 2, f"STATUS counts {slips} slips up to the loss")

    # the divider's own edges again: a new lock
    bench.free_running(None)
    released = bench.now_s()
    checks.expect(await bench.wait_lock(12e-6), "no lock once div_clk was whole again")
    checks.expect(ring_on_target(bench, 16), "ring off target after the new lock")
    checks.note(f"lock lost {windows:.1f} windows after the error began, {slips} slips, lock again "
                f"{(bench.now_s() - released) * 1e6:.2f} us later through {bench.events_since(released)[:3]}")
    return bench


@case("div_clk 0.5 % fast in lock: two slips of one sign lose lock")
async def div_clk_fast(dut, checks):
    return await div_clk_off(dut, checks, 1.005)


@case("div_clk 3 % slow in lock: two slips of one sign lose lock")
async def div_clk_slow(dut, checks):
    return await div_clk_off(dut, checks, 0.97)


def rail_scale(params, code, n, short):
    """Oscillator scale that leaves the target a share short of code's reach at the pump's rail."""
    rail = params["vdd"] - COMPLIANCE_V
    reach = Oscillator(params).f(rail, rail, code, code, 25.0)
    return n * 250e6 * (1 - short) / reach


JUST_BEYOND = rail_scale(PARAMS, 0, 16, 0.004)


async def never_held(bench, checks, limit_s):
    """Wait for CAL_FAIL; each LOCKED must end within the proving time."""
    failed = await bench.until(lambda b: b.pins["cal_fail"] == 1, limit_s)
    checks.expect(failed, f"no CAL_FAIL within {limit_s * 1e6:.0f} us, state {bench.state()}")
    entered, longest, visits = None, 0.0, 0
    for when, text in bench.events:
        if text == "LOCKED":
            entered, visits = when, visits + 1
        elif entered is not None and text in STATES.values():
            longest, entered = max(longest, when - entered), None
    checks.expect(entered is None, "ended in LOCKED")
    checks.expect(longest <= (PROVEN_CYCLES + 4) * REFERENCE_S,
                  f"LOCKED held {longest * 1e6:.2f} us on a frequency error")
    _, on_ring = bench.clk_out_since(0)
    return visits, longest, on_ring


@case(f"target just beyond code 0's reach at N = 16 (oscillator table x{JUST_BEYOND:.4f})")
async def just_beyond_reach(dut, checks):
    bench = await Bench.start(dut, scaled(JUST_BEYOND))
    await bench.configure(n=16)
    visits, longest, on_ring = await never_held(bench, checks, 14e-6)
    checks.expect(visits == 0, f"LOCKED entered {visits} times on a target that no code reaches")
    status = await bench.status()
    checks.expect(status["band_a"] == 0, f"CAL_FAIL at code {status['band_a']}")
    checks.note(f"CAL_FAIL at {status['end']} after {(bench.now_s() - bench.release_s) * 1e6:.2f} us, "
                f"LOCKED {visits} times, {on_ring} cycles on the ring")
    return bench


@case(f"band-hold at code 0, target just beyond its reach at N = 16 (oscillator table x{JUST_BEYOND:.4f})")
async def just_beyond_reach_held(dut, checks):
    bench = await Bench.start(dut, scaled(JUST_BEYOND))
    await bench.configure(n=16, mode="band-hold", band=(0, 0))
    visits, longest, on_ring = await never_held(bench, checks, 14e-6)
    shortest, _ = bench.clk_out_since(0)
    checks.note(f"CAL_FAIL after {(bench.now_s() - bench.release_s) * 1e6:.2f} us, LOCKED {visits} times "
                f"for at most {longest * 1e6:.2f} us, {on_ring} cycles on the ring, shortest clk_out "
                f"period {shortest * 1e12:.1f} ps against {ring_period_s(16) * 1e12:.1f} ps")
    return bench


# Band-hold and BAND in lock

def clk_out_checked(bench, checks, since, n, what):
    """clk_out's shortest period from since on, against N times the reference within 0.5 %."""
    shortest, on_ring = bench.clk_out_since(since)
    checks.expect(shortest is not None and shortest >= ring_period_s(n) * 0.995,
                  f"clk_out period {shortest * 1e12:.1f} ps {what}")
    return shortest, on_ring


@case("band-hold entered in lock at N = 10 with BAND 2/2, unequal to the codes")
async def band_hold_in_lock(dut, checks):
    bench = await cold_lock(dut, checks, n=10)
    codes = (bench.pins["band_a"], bench.pins["band_b"])
    checks.expect(codes != (2, 2), f"locked on {codes}")
    checks.expect(await bench.write(BAND, 2 | 2 << 4) == 0, "BAND write refused")
    await bench.wait(2 * WINDOW_S)
    checks.expect((bench.pins["band_a"], bench.pins["band_b"]) == codes,
                  "a BAND write in normal mode moved the codes")
    start = bench.now_s()
    await bench.write(CTRL, 1 | 1 << 1)
    await bench.wait(8 * WINDOW_S)
    band, _ = await bench.read(BAND)
    checks.expect((band & 0xF, band >> 4 & 0xF) == codes, f"BAND reads {band & 0xF}/{band >> 4 & 0xF}")
    checks.expect((bench.pins["band_a"], bench.pins["band_b"]) == codes, "the codes moved")
    checks.expect("lock lost" not in bench.events_since(start) and bench.pins["lock"] == 1, "lock lost")
    shortest, on_ring = clk_out_checked(bench, checks, start, 10, "entering band-hold")
    checks.note(f"codes {codes[0]}/{codes[1]} kept, shortest clk_out period {shortest * 1e12:.1f} ps over "
                f"{on_ring} cycles on the ring")
    return bench


async def band_hold_lock(dut, checks, n, codes):
    bench = await Bench.start(dut)
    await bench.configure(n=n, mode="band-hold", band=codes)
    checks.expect(await bench.wait_lock(10e-6), f"no lock in band-hold on {codes}")
    await bench.wait_state("LOCKED", 2 * REFERENCE_S)
    return bench


async def write_band_in_lock(bench, checks, codes):
    """BAND written in LOCKED: (time of the write's edge, cycle bypass rose, cycle the codes moved)."""
    old = (bench.pins["band_a"], bench.pins["band_b"])
    checks.expect(await bench.write(BAND, codes[0] | codes[1] << 4) == 0, "BAND write refused")
    written = bench.clk_out[-1][0]
    raised = bench.cycle if bench.pins["bypass"] else None
    checks.expect(bench.pins["lock"] == 0 and bench.pins["bypass"] == 1,
                  "lock held or bypass low after the write's edge")
    checks.expect((bench.pins["band_a"], bench.pins["band_b"]) == old, "codes moved with bypass")
    moved = await bench.until(lambda b: (b.pins["band_a"], b.pins["band_b"]) == codes, 2e-6)
    checks.expect(moved, "the codes never moved")
    if raised is not None and moved:
        checks.expect(bench.cycle - raised >= HANDOVER_CYCLES,
                      f"codes moved {bench.cycle - raised} cycles after bypass rose")
    return written, raised, bench.cycle


@case("BAND written in lock: band-hold at N = 10, 9/9 to 8/8 re-acquires on the new codes")
async def band_write_reachable(dut, checks):
    bench = await band_hold_lock(dut, checks, 10, (9, 9))
    start, raised, moved = await write_band_in_lock(bench, checks, (8, 8))
    relocked = await bench.wait_lock(10e-6)
    checks.expect(relocked and ring_on_target(bench, 10), "no lock at N = 10 on 8/8")
    states = bench.events_since(start)
    checks.expect("CLOSE" in states and "SEARCH" not in states, f"sequence {states}")
    await bench.wait(4 * WINDOW_S)
    shortest, on_ring = clk_out_checked(bench, checks, start, 10, "through the BAND write")
    first_ring = min((when for when, source, _ in bench.clk_out if when >= start and source == 0),
                     default=None)
    checks.expect(first_ring is not None, "clk_out did not return to the ring")
    checks.note(f"codes moved {moved - raised if raised is not None else '?'} cycles after bypass rose, "
                f"lock again {(first_ring - start) * 1e6 if first_ring else float('nan'):.2f} us after the "
                f"write, shortest clk_out period {shortest * 1e12:.1f} ps")
    return bench


@case("BAND written in lock: band-hold at N = 10, 9/9 to 2/2 out of reach, clk_out stays on the reference")
async def band_write_unreachable(dut, checks):
    bench = await band_hold_lock(dut, checks, 10, (9, 9))
    start, raised, moved = await write_band_in_lock(bench, checks, (2, 2))
    failed = await bench.until(lambda b: b.pins["cal_fail"] == 1, 12e-6)
    checks.expect(failed, f"no CAL_FAIL, state {bench.state()}")
    shortest, on_ring = bench.clk_out_since(start)
    checks.expect(on_ring == 0, f"clk_out on the ring for {on_ring} cycles after the write")
    checks.expect(math.isclose(shortest, REFERENCE_S, rel_tol=1e-9),
                  f"clk_out's shortest period {shortest * 1e12:.1f} ps")
    checks.note(f"codes moved {moved - raised if raised is not None else '?'} cycles after bypass rose, "
                f"CAL_FAIL {(bench.now_s() - start) * 1e6:.2f} us after the write, clk_out "
                f"{shortest * 1e9:.3f} ns from the reference throughout")
    return bench


@case("BAND 2/2, NDIV 16, then enable in band-hold: lock at 4.0 GHz")
async def band_hold_from_reset(dut, checks):
    bench = await Bench.start(dut)
    errors = await bench.write(BAND, 2 | 2 << 4)
    errors += await bench.write(NDIV, 16)
    errors += await bench.write(CTRL, 1 | 1 << 1)
    checks.expect(errors == 0, "a write answered PSLVERR")
    locked = await bench.wait_lock(10e-6)
    checks.expect(locked and ring_on_target(bench, 16), f"no lock at 4.0 GHz, state {bench.state()}")
    checks.expect((bench.pins["band_a"], bench.pins["band_b"]) == (2, 2),
                  f"codes {bench.pins['band_a']}/{bench.pins['band_b']}")
    checks.expect("SEARCH" not in bench.events_since(0), "band-hold ran a search")
    checks.note(f"lock {(bench.now_s() - bench.release_s) * 1e6:.2f} us after rst_n, "
                f"ring {bench.macro.f_ring_hz / 1e9:.4f} GHz")
    return bench


# Twin codes

@case("drift from unequal codes: band-hold locked on 3/4 at N = 16, then normal mode")
async def drift_from_unequal(dut, checks):
    bench = await band_hold_lock(dut, checks, 16, (3, 4))
    await bench.wait(2 * WINDOW_S)
    start = bench.now_s()
    await bench.write(CTRL, 1)
    equal = await bench.until(lambda b: b.pins["band_a"] == b.pins["band_b"], 4e-6)
    checks.expect(equal, "band_b never followed")
    await bench.wait(6e-6)
    moves = [text for when, text in bench.events if when >= start and text.startswith("band_")]
    checks.expect(moves[:1] == ["band_b 4 -> 3"], f"moves {moves}")
    codes = [3, 4]
    for text in moves:
        name, old, _, new = text.split()
        if name == "band_a":
            checks.expect(codes[0] == codes[1], f"band_a moved from {codes[0]}/{codes[1]}")
            codes[0] = int(new)
        else:
            codes[1] = int(new)
    checks.expect(bench.pins["lock"] == 1 and bench.pins["lol"] == 0, "lock lost")
    checks.note(f"moves {', '.join(moves)}")
    return bench


@case("loss of lock in the follow cycle (twice the measured ring drift)")
async def follow_cycle_loss(dut, checks):
    bench = await cold_lock(dut, checks, n=16, params=stronger_drift(PARAMS, 2))
    bench.ramp = (bench.now_s(), 4e-6, 25.0, 125.0)
    drift = dut.dut.drift
    stepped = await bench.until(lambda b: b.pins["band_a"] != b.pins["band_b"], 8e-6)
    checks.expect(stepped, "no drift step")
    codes = (bench.pins["band_a"], bench.pins["band_b"])

    # Send two extra div_clk pulses so that the count error reaches two as follow rises: the
    # pulses reach the count two cycles later, through the sampling flip-flop and the synchroniser.
    while True:
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(drift.follow_cycles.value) == FOLLOW_CYCLES - 2:
            break
    await Timer(700, "ps")
    for _ in range(2):
        bench.toggle ^= 1
        dut.div_request.value = bench.toggle
        await Timer(700, "ps")
    together = False
    for _ in range(3):
        await FallingEdge(dut.clk_ref)
        await ReadOnly()
        together |= int(drift.follow.value) == 1 and int(dut.dut.lock_detector.lost.value) == 1
    checks.expect(together, "loss of lock and follow fell in different cycles")
    await bench.clocks(2)
    checks.expect((bench.pins["band_a"], bench.pins["band_b"]) == codes and bench.pins["lock"] == 0,
                  f"codes {bench.pins['band_a']}/{bench.pins['band_b']} and lock {bench.pins['lock']}")
    checks.expect(int(drift.pending.value) == 1, "follow no longer pending")

    # lock returns on the same codes, then band_b follows before band_a moves
    lost = bench.now_s()
    followed = await bench.until(lambda b: b.pins["band_b"] == b.pins["band_a"], 6e-6)
    checks.expect(followed and bench.pins["lock"] == 1, "band_b never followed after the loss")
    moves = [text for when, text in bench.events if when >= lost and text.startswith("band_")]
    checks.expect(moves[:1] == [f"band_b {codes[1]} -> {codes[0]}"], f"moves after the loss {moves}")
    checks.note(f"codes {codes[0]}/{codes[1]} held through the loss, band_b followed "
                f"{(bench.now_s() - lost) * 1e6:.2f} us after it")
    return bench


# Reset

@case("a pulse on one copy's reset in LOCKED")
async def reset_copy_pulse(dut, checks):
    bench = await cold_lock(dut, checks, n=16)
    shadow = bench.dut.with_shadow.shadow
    await FallingEdge(dut.clk_ref)
    shadow.reset_sync[1].synchroniser.stages.value = 0
    await ReadOnly()
    cleared = int(shadow.sequencer.state_reg.copy_b.value)
    checks.expect(cleared == 0, f"copy b of the state register reads {cleared} in its reset")
    await bench.wait(4 * WINDOW_S)
    checks.expect(bench.state() == "LOCKED" and bench.pins["lock"] == 1, "lock lost")
    state = shadow.sequencer.state_reg
    copies = {int(state.copy_a.value), int(state.copy_b.value), int(state.copy_c.value)}
    checks.expect(len(copies) == 1, f"state copies still differ: {copies}")
    checks.note("copy b cleared for two cycles, outputs compared on both clock edges")
    return bench


# Output clock

@cocotb.test()
async def clk_out_during_searches(dut):
    print("case clk_out's shortest period during every search: running", flush=True)
    shortest = min(SEARCH_PERIODS) if SEARCH_PERIODS else None
    ok = shortest is not None and math.isclose(shortest, REFERENCE_S, rel_tol=1e-9)
    text = "no search seen" if shortest is None else \
        f"{shortest * 1e9:.3f} ns over {len(SEARCH_PERIODS)} search cycles"
    print(f"case clk_out's shortest period during every search: {'pass' if ok else 'FAIL'} ({text})",
          flush=True)
    assert ok, text
