import bisect
import math
from pathlib import Path

import numpy as np
import pytest

from waimea import model
from waimea.model import Plant, SampledLoop, crossing_time

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss", "ff")


# ADVANCE OF COMMIT e0f463d
def reference_step(stage, state, drive, duration):
    decay = np.exp(stage.values * duration)
    scaled = stage.values * duration
    with np.errstate(divide="ignore", invalid="ignore"):
        gathered = np.where(np.abs(scaled) > 1e-9, (decay - 1.0) / np.where(stage.values == 0, 1, stage.values),
                            duration)
    return stage.vectors @ (decay * (stage.inverse @ state) + gathered * (stage.inverse @ drive))


class ReferenceLoop(SampledLoop):
    """The sampled loop with the advance it had before the filter factors were kept."""

    def control_input(self, state=None):
        state = self.state if state is None else state
        return float((1.0 - self.lag_share) * state[2] + self.lag_share * state[3])

    def advance(self, band, code, preset, cp_en):
        if preset not in model.PRESET_NAMES and preset != model.PRESET_RELEASED:
            raise ValueError(f"preset {preset} is not 0 to 3")
        if not 0 <= band < model.BANDS or not 0 <= code < model.CODES:
            raise ValueError(f"band {band} or code {code} out of range")
        start = self.time
        stop = start + self.period
        reference_edge = start + self.reference_delay_s
        reference_done = False
        edges = []
        longest = self.period / model.SUBSTEPS
        if preset:
            stage = self.held
            level = self.plant.preset_v[model.PRESET_NAMES[preset]] / self.plant.preset_tau_s
            drive_held = np.array([level, level, level, 0.0])
        else:
            stage = self.closed
        pumping = bool(cp_en) and not preset
        current = self.plant.pump_a[code] if pumping else 0.0
        self.curve_code = code if pumping else None

        now = start
        while now < stop:
            if not reference_done and reference_edge <= now:
                reference_done = True
                self.pfd_edge("reference", reference_edge)
            while self.pending and self.pending[0] <= now:
                edge = self.pending.pop(0)
                edges.append(edge)
                self.pfd_edge("feedback", edge)
            if self.reset_at is not None and self.reset_at <= now:
                self.up = self.down = False
                self.reset_at = None

            until = min(stop, now + longest)
            if not reference_done:
                until = min(until, reference_edge)
            if self.pending:
                until = min(until, self.pending[0])
            if self.reset_at is not None:
                until = min(until, self.reset_at)
            if until <= now:
                until = min(stop, now + 1e-15)

            net = (int(self.up) - int(self.down)) * current
            drive = drive_held if preset else self.pump_node * net
            end, gained, f0, f1 = self.propagate(stage, drive, band, until - now)
            while self.phase + gained >= self.threshold:
                crossing = now + crossing_time(self.threshold - self.phase, f0, f1, until - now)
                edge = crossing + self.delay
                if edge < until:
                    until = max(edge, now + 1e-15)
                    end, gained, f0, f1 = self.propagate(stage, drive, band, until - now)
                    bisect.insort(self.pending, until)
                    self.threshold += self.division
                    break
                bisect.insort(self.pending, edge)
                self.threshold += self.division
            self.state = end
            self.phase += gained
            now = until
            while self.phase >= self.threshold:
                bisect.insort(self.pending, now + self.delay)
                self.threshold += self.division

        self.time = stop
        return edges

    def propagate(self, stage, drive, band, duration):
        middle = reference_step(stage, self.state, drive, duration / 2)
        end = reference_step(stage, self.state, drive, duration)
        f0 = self.plant.vco_hz(band, self.control_input())
        f_mid = self.plant.vco_hz(band, self.control_input(middle))
        f1 = self.plant.vco_hz(band, self.control_input(end))
        return end, duration * (f0 + 4 * f_mid + f1) / 6, f0, f1


# SCHEDULES
def schedule(plant):
    """(band, code, preset, cp_en, periods) from reset through the presets to a pumped loop, as the logic runs."""
    _, band, _, code = model.selectable_cases(plant, model.constants.load(), (235e6,))[0]
    steps = [(8, 0, model.PRESET_RELEASED, 0, 64)]
    steps += [(trial, 0, model.PRESET_MIDDLE, 0, 40) for trial in (0, 8, 12, 10, 11)]
    steps += [(band, 0, model.PRESET_LOW, 0, 150), (band, 0, model.PRESET_HIGH, 0, 150),
              (band, code, model.PRESET_MIDDLE, 0, 200), (band, code, model.PRESET_RELEASED, 1, 700),
              (band, code, model.PRESET_RELEASED, 1, -300), (min(band + 6, 15), code, model.PRESET_RELEASED, 1, 300)]
    return steps


def clamp(loop, plant):
    np.clip(loop.state, 0.0, plant.vdd, out=loop.state)


def compare(plant, new, old):
    """Runs both loops through the schedule and returns the first period where they differ, or None."""
    period = 0
    for band, code, preset, cp_en, periods in schedule(plant):
        if periods < 0:
            new.slip(12)
            old.slip(12)
            periods = -periods
        for _ in range(periods):
            if new.advance(band, code, preset, cp_en) != old.advance(band, code, preset, cp_en):
                return period
            clamp(new, plant)
            clamp(old, plant)
            if (new.state.tobytes() != old.state.tobytes() or new.pending != old.pending
                    or (new.phase, new.threshold, new.phase_error_s, new.up, new.down, new.reset_at)
                    != (old.phase, old.threshold, old.phase_error_s, old.up, old.down, old.reset_at)):
                return period
            period += 1
    return None


# NEW ADVANCE AGAINST THE OLD
@pytest.mark.parametrize("corner", CORNERS)
def test_advance_matches_the_old_advance_to_the_last_bit(corner):
    plant = Plant.load(CASES / f"plant_{corner}.json")
    new = SampledLoop(plant, 235e6, 0.0, band=8)
    old = ReferenceLoop(plant, 235e6, 0.0, band=8)
    assert compare(plant, new, old) is None
    assert new.closed.factor_table and new.held.factor_table
    assert new.vctrl in (0.0, plant.vdd)    # six bands off lock, the loop ends at a rail


def test_comparison_catches_one_bit_in_the_factors(monkeypatch):
    plant = Plant.load(CASES / "plant_tt.json")
    factors = model.LinearStage.factors

    def nudged(stage, duration):
        decay_half, gathered_half, decay, gathered = factors(stage, duration)
        return decay_half, gathered_half, [math.nextafter(decay[0], 2.0)] + decay[1:], gathered

    monkeypatch.setattr(model.LinearStage, "factors", nudged)
    new = SampledLoop(plant, 235e6, 0.0, band=8)
    assert compare(plant, new, ReferenceLoop(plant, 235e6, 0.0, band=8)) is not None


def steps_match(stage, state, drive, duration):
    middle, end = stage.step(state, drive, duration)
    return (np.array(middle).tobytes() == reference_step(stage, state, drive, duration / 2).tobytes()
            and np.array(end).tobytes() == reference_step(stage, state, drive, duration).tobytes())


def test_kept_factors_are_the_computed_ones():
    plant = Plant.load(CASES / "plant_ss.json")
    loop = SampledLoop(plant, 235e6, 0.5, band=8)
    state = np.array([0.51, 0.47, 0.5, 0.49])
    for stage in (loop.closed, loop.held):
        stage.factor_table.clear()
        for duration in (1e-15, 2.1e-10, 5.3e-10, 2.1e-10, 1e-15):
            assert steps_match(stage, state, loop.pump_node * 60e-6, duration)
            assert steps_match(stage, state, loop.pump_node * -60e-6, duration)
        assert len(stage.factor_table) == 3


def test_steps_match_at_zero_and_signed_zero():
    plant = Plant.load(CASES / "plant_tt.json")
    loop = SampledLoop(plant, 235e6, 0.0, band=8)
    for stage in (loop.closed, loop.held):
        for state in (np.zeros(4), np.array([-0.0, 0.0, -0.0, -0.0]), np.array([0.0, 1e-300, -0.0, 0.3])):
            assert steps_match(stage, state, loop.pump_node * -0.0, 3e-10)
            assert steps_match(stage, state, loop.pump_node * 0.0, 3e-10)


def test_full_tables_start_again(monkeypatch):
    plant = Plant.load(CASES / "plant_ff.json")
    loop = SampledLoop(plant, 235e6, 0.5, band=8)
    monkeypatch.setattr(model.LinearStage, "TABLE_SIZE", 4)
    stage = loop.closed
    stage.factor_table.clear()
    state = np.array([0.51, 0.47, 0.5, 0.49])
    for index in range(10):
        assert steps_match(stage, state, loop.pump_node * index * 1e-6, (index + 1) * 1e-11)
        assert len(stage.factor_table) <= 4 and len(stage.drive_table) <= 4


def test_band_change_reads_the_new_curve():
    plant = Plant.load(CASES / "plant_tt.json")
    new = SampledLoop(plant, 235e6, 0.55, band=3)
    old = ReferenceLoop(plant, 235e6, 0.55, band=3)
    for band in (3, 4, 4, 3, 5):
        assert new.advance(band, 10, model.PRESET_MIDDLE, 0) == old.advance(band, 10, model.PRESET_MIDDLE, 0)
        assert new.last_frequency[:2] == (band, new.control_input())
        assert new.last_frequency[2] == plant.vco_hz(band, new.control_input())
        assert (new.phase, new.state.tobytes()) == (old.phase, old.state.tobytes())
