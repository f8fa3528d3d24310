"""Cases of the logic bench: waimea_ctrl on Icarus with its loops closed around the sampled model."""
import random

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from harness import (BAND_RISING, CONSTANTS, CONTROL, FS, ITEM_HIGH, ITEM_LOW, ITEM_TRIM, K_HIGH, K_LOW, MANUAL,
                     MANUAL_BAND, MANUAL_CODE, RECAL_ON_LOSS, RESTART, STATUS, UNUSED, Bench, ClosedLoop, Expect,
                     free_clocks, load_plant, midband_reference, reference_at)
from waimea import constants

SEED = 20261220

# BOUNDS IN CYCLES OF CLK
SEARCH_CYCLES = (CONSTANTS["SEARCH_FIRST_SETTLE"]
                 + CONSTANTS["SEARCH_STEPS"] * (CONSTANTS["SEARCH_SETTLE"] + CONSTANTS["SEARCH_WINDOW"]))
GAIN_CYCLES = 2 * (CONSTANTS["GAIN_SETTLE"] + CONSTANTS["GAIN_WINDOW"])
SEQUENCE_BOUND = (CONSTANTS["BIAS_CYCLES"] + SEARCH_CYCLES + 2 * GAIN_CYCLES + CONSTANTS["TRIM_CYCLES"]
                  + CONSTANTS["CLOSE_CYCLES"] + 64)
LOCK_BOUND = 32 * CONSTANTS["LOCK_WINDOW"]
HOLD_CYCLES = 6 * CONSTANTS["LOCK_WINDOW"]
POINT_RANGE = (0.15, 0.85)     # the place step's 0.2 to 0.8 with one count of a weak band either side
QUANTISATION = 2.5             # one count on each gain window and the preset's settling tail


# SHARED STEPS
async def closed_start(dut, plant, reference_hz, control=0):
    bench = Bench(dut, reference_hz / 4)
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    await Timer(1, unit="ns")
    loop = ClosedLoop(dut, plant, reference_hz).start()
    await bench.reset()
    if control:
        await bench.write(CONTROL, control)
    return bench, loop


def high(signal):
    return int(signal.value) == 1


async def calibrate(bench, loop):
    """Runs the sequence to lock or to the error. Returns 'lock', 'error' or None."""
    dut = bench.dut
    closed = await bench.until([(dut.cp_en, 1), (dut.error, 1)], SEQUENCE_BOUND)
    if closed is None:
        bench.check(False, f"neither the loop closed nor error rose within {SEQUENCE_BOUND} cycles")
        return None
    if high(dut.error):
        dut._log.info(f"search ended in band {int(dut.search.band.value)}, error in band {int(dut.band.value)}, "
                      f"count_low {int(dut.gain.count_low.value)}, "
                      f"count_high {int(dut.gain.count_high.value)}")
        return "error"
    locked = await bench.until([(dut.lock, 1), (dut.error, 1)], LOCK_BOUND)
    if locked is None or high(dut.error):
        bench.check(False, f"no lock within {LOCK_BOUND} cycles of closing (error {int(dut.error.value)}, "
                           f"vctrl {loop.loop.vctrl:.3f} V)")
        return None
    return "lock"


async def check_locked(bench, loop, expect, point_range=POINT_RANGE, band=None, exact_within=None):
    """Checks the kept band, the trim and that lock holds. Returns the band and code.

    The code must follow the shared rounding rule from the counts read back. Each count can be one off, so
    the count difference must lie within QUANTISATION of the plant's, and the code within exact_within of
    K / difference when that is given.
    """
    dut = bench.dut
    kept = int(dut.band.value)
    code = int(dut.icp.value)
    point = expect.point(kept)
    exact = expect.exact_code(kept)
    count_low = await bench.readback(ITEM_LOW)
    count_high = await bench.readback(ITEM_HIGH)
    difference = count_high - count_low
    dut._log.info(f"search ended in band {int(dut.search.band.value)}, kept band {kept}, lock point {point:.3f}, "
                  f"counts {count_low} and {count_high} "
                  f"(difference {difference} against {expect.difference(kept):.2f}), code {code} against "
                  f"{exact:.2f}, vctrl {loop.loop.vctrl:.3f} V")
    if band is not None:
        bench.check(kept == band, f"band {kept}, expected {band}")
    bench.check(point_range[0] <= point <= point_range[1],
                f"lock point {point:.3f} of band {kept} outside {point_range[0]} to {point_range[1]}")
    rule = constants.trim_code(CONSTANTS["K_DEFAULT"], count_low, count_high, CONSTANTS)
    bench.check(code == rule, f"code {code} against {rule} from counts {count_low} and {count_high}")
    bench.check(abs(difference - expect.difference(kept)) <= QUANTISATION,
                f"count difference {difference} against {expect.difference(kept):.2f}")
    if exact_within is not None:
        bench.check(abs(code - exact) <= exact_within, f"code {code} more than {exact_within} from {exact:.2f}")
    dropped = await bench.until([(dut.lock, 0), (dut.error, 1)], HOLD_CYCLES)
    bench.check(dropped is None, f"lock fell {dropped:.0f} cycles after asserting" if dropped is not None else "")
    phase = loop.loop.phase_error_s
    bench.check(abs(phase) < 0.5e-9, f"phase error {phase * 1e12:.0f} ps while locked")
    return kept, code


async def lock_case(dut, corner, reference_hz, rising=False, point_range=POINT_RANGE, band=None):
    plant = load_plant(corner, rising)
    bench, loop = await closed_start(dut, plant, reference_hz, BAND_RISING if rising else 0)
    expect = Expect(plant, reference_hz)
    outcome = await calibrate(bench, loop)
    bench.check(outcome == "lock", f"calibration ended in {outcome}")
    if outcome == "lock":
        await check_locked(bench, loop, expect, point_range, band)
    bench.finish()


async def error_case(dut, plant, reference_hz, control=0):
    bench, loop = await closed_start(dut, plant, reference_hz, control)
    outcome = await calibrate(bench, loop)
    bench.check(outcome == "error", f"calibration ended in {outcome}, expected the error")
    if outcome == "error":
        rose = await bench.until([(dut.lock, 1), (dut.cp_en, 1)], 8 * CONSTANTS["LOCK_WINDOW"])
        bench.check(rose is None, "lock or cp_en rose after the error")
        bench.check(int(dut.preset.value) == CONSTANTS["PRESET_MIDDLE"], "preset not middle after the error")
    return bench, loop


# LOCK ACROSS THE REFERENCE RANGE AND CORNERS
@cocotb.test()
async def lock_tt_230(dut):
    await lock_case(dut, "tt", 230e6)


@cocotb.test()
async def lock_tt_235(dut):
    await lock_case(dut, "tt", 235e6)


@cocotb.test()
async def lock_tt_240(dut):
    await lock_case(dut, "tt", 240e6)


@cocotb.test()
async def lock_ss_230(dut):
    await lock_case(dut, "ss", 230e6)


@cocotb.test()
async def lock_ss_235(dut):
    await lock_case(dut, "ss", 235e6)


@cocotb.test()
async def lock_ss_240(dut):
    await lock_case(dut, "ss", 240e6)


@cocotb.test()
async def lock_ff_230(dut):
    await lock_case(dut, "ff", 230e6)


@cocotb.test()
async def lock_ff_235(dut):
    await lock_case(dut, "ff", 235e6)


@cocotb.test()
async def lock_ff_240(dut):
    await lock_case(dut, "ff", 240e6)


# NO BAND REACHES THE REFERENCE
@cocotb.test()
async def no_band_reaches(dut):
    plant = load_plant("tt")
    top = max(plant.vco_hz(band, plant.preset_v["high"]) for band in range(16))
    bench, loop = await error_case(dut, plant, 1.03 * top / 32)
    status = await bench.read(STATUS)
    bench.check(status & 0x0F == 0x02, f"status {status:#04x}: expected error alone, not busy")
    await bench.write(CONTROL, RESTART)
    busy = await bench.until([(dut.error, 0)], 4)
    status = await bench.read(STATUS)
    bench.check(busy is not None and status & 0x08, f"restart after the error left status {status:#04x}")
    bench.finish()


# END BANDS
# The fast end is band 0 with the plant as built and band 15 with its bands reversed.
def end_bands(rising):
    return (15, 0) if rising else (0, 15)


async def end_beyond(dut, rising, end):
    plant = load_plant("tt", rising)
    fast, slow = end_bands(rising)
    if end == "fast":
        reference = 1.01 * plant.vco_hz(fast, plant.preset_v["high"]) / 32
    else:
        reference = 0.99 * plant.vco_hz(slow, plant.preset_v["low"]) / 32
    bench, loop = await error_case(dut, plant, reference, BAND_RISING if rising else 0)
    bench.finish()


async def end_kept(dut, rising, end):
    fast, slow = end_bands(rising)
    band, point = (fast, 0.9) if end == "fast" else (slow, 0.1)
    reference = reference_at(load_plant("tt", rising), band, point)
    await lock_case(dut, "tt", reference, rising, (point - 0.05, point + 0.05), band)


def inner_span(plant, rising):
    """References (as VCO frequencies) for which the search ends in band 0 and band 0 misses the window."""
    expect = Expect(plant, 235e6)
    low, high = expect.frequency(0, expect.low), expect.frequency(0, expect.high)
    inner = expect.frequency(1, expect.middle)
    window = CONSTANTS["SEARCH_WINDOW"]
    if rising:
        return low + 0.8 * (high - low), inner
    return inner * window / (window - 1), low + 0.2 * (high - low)


async def end_inner(dut, rising):
    # The reference lies midway in the widest such span of the three corners, so that neither the search
    # count nor the gain counts can round the case away.
    spans = {corner: inner_span(load_plant(corner, rising), rising) for corner in ("tt", "ss", "ff")}
    corner = max(spans, key=lambda name: spans[name][1] - spans[name][0])
    lower, upper = spans[corner]
    bench = Bench(dut, 235e6 / 4)
    if not bench.check(lower < upper, "no corner has a reference that ends the search in band 0 with band 0 "
                                      "outside the place window"):
        bench.finish()
    plant = load_plant(corner, rising)
    reference = (lower + upper) / 2 / 32
    expect = Expect(plant, reference)
    kept = min((0, 1), key=lambda band: abs(expect.point(band) - 0.5))
    dut._log.info(f"{corner} at {reference / 1e6:.2f} MHz: lock points {expect.point(0):.3f} in band 0 and "
                  f"{expect.point(1):.3f} in band 1")
    await lock_case(dut, corner, reference, rising, band=kept)


@cocotb.test()
async def end_fast_beyond(dut):
    await end_beyond(dut, False, "fast")


@cocotb.test()
async def end_slow_beyond(dut):
    await end_beyond(dut, False, "slow")


@cocotb.test()
async def end_fast_kept(dut):
    await end_kept(dut, False, "fast")


@cocotb.test()
async def end_slow_kept(dut):
    await end_kept(dut, False, "slow")


@cocotb.test()
async def end_inner_neighbour(dut):
    await end_inner(dut, False)


@cocotb.test()
async def end_fast_beyond_rising(dut):
    await end_beyond(dut, True, "fast")


@cocotb.test()
async def end_slow_beyond_rising(dut):
    await end_beyond(dut, True, "slow")


@cocotb.test()
async def end_fast_kept_rising(dut):
    await end_kept(dut, True, "fast")


@cocotb.test()
async def end_slow_kept_rising(dut):
    await end_kept(dut, True, "slow")


@cocotb.test()
async def end_inner_neighbour_rising(dut):
    await end_inner(dut, True)


# COUNTS ONE OFF A BAND MIDDLE
@cocotb.test()
async def midband_count_above(dut):
    await lock_case(dut, "tt", midband_reference(load_plant("tt"), 8, +1))


@cocotb.test()
async def midband_count_below(dut):
    await lock_case(dut, "tt", midband_reference(load_plant("tt"), 8, -1))


# TRIM AT THE WEAKEST AND STRONGEST GAIN
def gain_extremes():
    """(corner, band, reference) of the weakest and strongest gain that a 230 to 240 MHz reference uses."""
    choices = []
    for corner in ("tt", "ss", "ff"):
        plant = load_plant(corner)
        for band in range(16):
            reference = reference_at(plant, band, 0.5)
            if 230e6 <= reference <= 240e6:
                expect = Expect(plant, reference)
                choices.append((expect.difference(band), corner, band, reference))
    if not choices:
        raise RuntimeError("no band of any corner has its middle within 230 to 240 MHz")
    return min(choices)[1:], max(choices)[1:]


async def trim_case(dut, which):
    corner, band, reference = gain_extremes()[which]
    dut._log.info(f"{corner} band {band} at {reference / 1e6:.2f} MHz")
    plant = load_plant(corner)
    bench, loop = await closed_start(dut, plant, reference)
    outcome = await calibrate(bench, loop)
    bench.check(outcome == "lock", f"calibration ended in {outcome}")
    if outcome == "lock":
        kept, code = await check_locked(bench, loop, Expect(plant, reference), band=band, exact_within=1)
        # K cut to its low register would give at most 255 / difference.
        truncated = round(255 / Expect(plant, reference).difference(kept))
        bench.check(code > truncated, f"code {code} no higher than {truncated}, as from K cut to eight bits")
        readback = await bench.readback(ITEM_TRIM)
        bench.check(readback == code, f"trim code reads back {readback}, icp is {code}")
    bench.finish()


@cocotb.test()
async def trim_weakest_gain(dut):
    await trim_case(dut, 0)


@cocotb.test()
async def trim_strongest_gain(dut):
    await trim_case(dut, 1)


# CYCLE SLIPS, RAILS, MANUAL AND RESTART
def manual_setting(plant, reference_hz):
    """Band with its lock point nearest the middle and its exact trim code."""
    expect = Expect(plant, reference_hz)
    band = min(range(16), key=lambda index: abs(expect.point(index) - 0.5))
    code = min(max(round(expect.exact_code(band)), CONSTANTS["ICP_MIN"]), CONSTANTS["ICP_MAX"])
    return band, code


async def manual_lock(dut, control=0):
    """Closes the loop at tt and 235 MHz in manual mode. Returns the bench, the loop and whether it locked."""
    plant = load_plant("tt")
    band, code = manual_setting(plant, 235e6)
    bench, loop = await closed_start(dut, plant, 235e6)
    await bench.write(MANUAL_BAND, band)
    await bench.write(MANUAL_CODE, code)
    await bench.write(CONTROL, MANUAL | RESTART | control)
    closed = await bench.until([(dut.cp_en, 1)], CONSTANTS["BIAS_CYCLES"] + CONSTANTS["CLOSE_CYCLES"] + 16)
    bench.check(closed is not None, "manual mode did not close the loop")
    bench.check((int(dut.band.value), int(dut.icp.value)) == (band, code),
                f"band {int(dut.band.value)} and code {int(dut.icp.value)}, expected {band} and {code}")
    locked = await bench.until([(dut.lock, 1)], LOCK_BOUND)
    bench.check(locked is not None, "no lock in manual mode")
    return bench, loop, locked is not None


@cocotb.test()
async def manual_band_and_code(dut):
    searched = []

    async def search_watch():
        while True:
            await RisingEdge(dut.search.window.done)
            searched.append(1)

    watcher = cocotb.start_soon(search_watch())
    bench, loop, locked = await manual_lock(dut)
    bench.check(not searched, "the band search ran in manual mode")
    watcher.cancel()
    bench.finish()


@cocotb.test()
async def slip_relock(dut):
    bench, loop, locked = await manual_lock(dut)
    if locked:
        band, code = int(dut.band.value), int(dut.icp.value)
        loop.loop.slip(12)
        lost = await bench.until([(dut.lock, 0)], 4 * CONSTANTS["LOCK_WINDOW"])
        bench.check(lost is not None, "lock stayed high after 12 slipped cycles")
        relocked = await bench.until([(dut.lock, 1), (dut.cp_en, 0)], LOCK_BOUND)
        bench.check(relocked is not None and high(dut.lock), "lock did not return after the slip")
        bench.check(high(dut.cp_en) and (int(dut.band.value), int(dut.icp.value)) == (band, code),
                    "the loop was reopened or retrimmed with recalibration off")
    bench.finish()


@cocotb.test()
async def stuck_at_rail(dut):
    bench, loop, locked = await manual_lock(dut)
    if locked:
        band = int(dut.band.value)
        await bench.write(MANUAL_BAND, band + 6 if band + 6 <= 15 else band - 6)
        lost = await bench.until([(dut.lock, 0)], 8 * CONSTANTS["LOCK_WINDOW"])
        bench.check(lost is not None, "lock stayed high with the loop at a rail")
        rose = await bench.until([(dut.lock, 1)], 24 * CONSTANTS["LOCK_WINDOW"])
        bench.check(rose is None, "lock returned with the loop at a rail")
        vctrl = loop.loop.vctrl
        bench.check(vctrl < 0.05 or vctrl > loop.plant.vdd - 0.05, f"vctrl {vctrl:.3f} V is not at a rail")
    bench.finish()


@cocotb.test()
async def restart_relocks(dut):
    bench, loop, locked = await manual_lock(dut)
    if locked:
        await bench.write(CONTROL, RESTART)
        opened = await bench.until([(dut.cp_en, 0)], 4)
        status = await bench.read(STATUS)
        bench.check(opened is not None and not high(dut.lock) and status & 0x08,
                    f"restart left status {status:#04x}")
        outcome = await calibrate(bench, loop)
        bench.check(outcome == "lock", f"restart ended in {outcome}")
        if outcome == "lock":
            await check_locked(bench, loop, Expect(loop.plant, 235e6))
    bench.finish()


@cocotb.test()
async def slip_recalibrates(dut):
    plant = load_plant("tt")
    bench, loop = await closed_start(dut, plant, 235e6, RECAL_ON_LOSS)
    outcome = await calibrate(bench, loop)
    bench.check(outcome == "lock", f"calibration ended in {outcome}")
    if outcome == "lock":
        band = int(dut.band.value)
        loop.loop.slip(12)
        opened = await bench.until([(dut.cp_en, 0)], 4 * CONSTANTS["LOCK_WINDOW"])
        bench.check(opened is not None, "no recalibration after a loss of lock with the bit set")
        outcome = await calibrate(bench, loop)
        bench.check(outcome == "lock", f"recalibration ended in {outcome}")
        bench.check(int(dut.band.value) == band, f"band {int(dut.band.value)} after recalibration, was {band}")
    bench.finish()


@cocotb.test()
async def registers(dut):
    bench = Bench(dut, 58.75e6)
    dut.rst_n.value = 0
    clocks, _, _ = await free_clocks(dut, 58.75e6, 58.75e6 * 1.001)
    await bench.reset()
    defaults = {CONTROL: 0x00, MANUAL_BAND: CONSTANTS["MANUAL_BAND_DEFAULT"],
                MANUAL_CODE: CONSTANTS["MANUAL_CODE_DEFAULT"], K_LOW: CONSTANTS["K_DEFAULT"] & 0xFF,
                K_HIGH: CONSTANTS["K_DEFAULT"] >> 8, UNUSED: 0x00}
    for address, value in defaults.items():
        read = await bench.read(address)
        bench.check(read == value, f"address {address} resets to {read:#04x}, expected {value:#04x}")

    # Writable bits
    written = {MANUAL_BAND: (0xFA, 0x0A), MANUAL_CODE: (0xF3, 0x13), K_LOW: (0x5C, 0x5C), K_HIGH: (0xFD, 0x01),
               CONTROL: (0x6E, 0x6E)}
    for address, (data, value) in written.items():
        await bench.write(address, data)
        read = await bench.read(address)
        bench.check(read == value, f"address {address} reads {read:#04x} after {data:#04x}, expected {value:#04x}")
    await bench.write(CONTROL, 0x00)
    written[CONTROL] = (0x00, 0x00)

    # Unused and read-only addresses
    status = await bench.read(STATUS)
    for address in (UNUSED, STATUS):
        await bench.write(address, 0xFF)
    for address, (data, value) in written.items():
        read = await bench.read(address)
        bench.check(read == value, f"address {address} changed to {read:#04x} by a write elsewhere")
    unused = await bench.read(UNUSED)
    bench.check(unused == 0, f"unused address reads {unused:#04x}")
    after = await bench.read(STATUS)
    bench.check(after & 0x0F == status & 0x0F or after & 0x08,
                f"status moved from {status:#04x} to {after:#04x} on a write")
    bench.check(not high(dut.lock) and not high(dut.cp_en), "a write to the status closed the loop")
    bench.finish()


# FEEDBACK ASYNCHRONOUS TO CLK
def window_monitor(bench, records, ratio):
    """Checks every window count against window length times fb_clk over clk, within one count."""
    dut = bench.dut
    windows = ((dut.search.window, CONSTANTS["SEARCH_WINDOW"], "search"),
               (dut.gain.window, CONSTANTS["GAIN_WINDOW"], "gain"),
               (dut.lock_detect.window, CONSTANTS["LOCK_WINDOW"], "lock"))

    async def watch(window, length, name):
        while True:
            await RisingEdge(window.done)
            await ReadOnly()
            count = int(window.count.value)
            expected = length * ratio
            records.append((name, count, expected))
            bench.check(abs(count - expected) <= 1, f"{name} window counted {count}, expected {expected:.2f}")

    return [cocotb.start_soon(watch(*window)) for window in windows]


async def asynchronous_case(dut, clk_hz, fb_hz, fb_delay_fs=0, lock_windows=12):
    bench = Bench(dut, clk_hz)
    dut.rst_n.value = 0
    clocks, clk_period, fb_period = await free_clocks(dut, clk_hz, fb_hz, fb_delay_fs)
    ratio = clk_period / fb_period
    records = []
    monitors = window_monitor(bench, records, ratio)
    await bench.reset()

    # Search and gain windows
    cycles = CONSTANTS["BIAS_CYCLES"] + SEARCH_CYCLES + GAIN_CYCLES + 16
    await Timer(cycles * clk_period, unit="fs")

    # Lock windows in manual mode
    await bench.write(CONTROL, MANUAL | RESTART)
    cycles = CONSTANTS["BIAS_CYCLES"] + CONSTANTS["CLOSE_CYCLES"] + (lock_windows + 1) * CONSTANTS["LOCK_WINDOW"]
    await Timer(cycles * clk_period, unit="fs")
    for task in monitors:
        task.cancel()
    for clock in clocks:
        clock.stop()
    names = {name for name, _, _ in records}
    bench.check(names == {"search", "gain", "lock"}, f"windows seen: {sorted(names)}")
    worst = max(abs(count - expected) for _, count, expected in records) if records else float("nan")
    dut._log.info(f"{len(records)} windows at fb_clk / clk = {ratio:.5f}, worst count error {worst:.2f}")
    return bench


@cocotb.test()
async def asynchronous_plus(dut):
    bench = await asynchronous_case(dut, 58.75e6, 58.75e6 * 1.002)
    bench.finish()


@cocotb.test()
async def asynchronous_minus(dut):
    bench = await asynchronous_case(dut, 58.75e6, 58.75e6 * 0.998)
    bench.finish()


@cocotb.test()
async def asynchronous_fast(dut):
    bench = await asynchronous_case(dut, 57.5e6, 67.5e6)
    bench.finish()


@cocotb.test()
async def same_frequency_random_phase(dut):
    rng = random.Random(SEED)
    period = 2 * round(FS / 58.75e6 / 2)
    failures = []
    for trial in range(4):
        delay = rng.randrange(1, period)
        dut._log.info(f"fb_clk {delay / 1e3:.1f} ps behind clk")
        bench = await asynchronous_case(dut, 58.75e6, 58.75e6, delay, lock_windows=20)
        bench.check(high(dut.lock), f"no lock with fb_clk equal to clk, {delay} fs behind")
        failures += bench.failures
        await Timer(1, unit="us")
    assert not failures, "; ".join(failures)
