from pathlib import Path

import numpy as np
import pytest

import mismatch
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
PS = 1e-12
NS = 1e-9
VDD = 0.7


# FLAG STATES

def flag_wave(rise, fall, stop=4 * NS):
    """A flag low, high from rise to fall, with 10 ps edges, on a 1 ps grid."""
    t = np.arange(0, stop, 1 * PS)
    up = np.clip((t - rise) / (10 * PS), 0, 1)
    down = np.clip((t - fall) / (10 * PS), 0, 1)
    return t, VDD * (up - down)


def test_flag_read_in_and_out_of_its_pulse():
    t, flag = flag_wave(1 * NS, 2 * NS)
    states = mismatch.flag_states(t, flag, [0.5 * NS, 1.5 * NS, 2.5 * NS], VDD)
    assert states.tolist() == [False, True, False]


def test_flag_read_on_an_edge_fails():
    t, flag = flag_wave(1 * NS, 2 * NS)
    with pytest.raises(MeasureError, match="not settled"):
        mismatch.flag_states(t, flag, [1 * NS + 5 * PS], VDD)


def test_flag_read_outside_the_run_fails():
    t, flag = flag_wave(1 * NS, 2 * NS)
    with pytest.raises(MeasureError, match="outside"):
        mismatch.flag_states(t, flag, [5 * NS], VDD)


def test_flag_garbled_fails():
    t, flag = flag_wave(1 * NS, 2 * NS)
    flag[10] = np.nan
    with pytest.raises(MeasureError):
        mismatch.flag_states(t, flag, [1.5 * NS], VDD)
    t, flag = flag_wave(1 * NS, 2 * NS)
    with pytest.raises(MeasureError, match="samples"):
        mismatch.flag_states(t, flag[:-1], [1.5 * NS], VDD)


# THRESHOLD

def test_threshold_is_the_first_raising_error():
    errors = np.arange(40, 61) * PS
    raised = errors >= 47 * PS
    assert mismatch.flag_threshold(errors, raised) == pytest.approx(47 * PS)


def test_threshold_takes_the_first_rise_of_a_ragged_sweep():
    errors = np.arange(40, 50) * PS
    raised = np.array([False, False, True, False, True, True, True, True, True, True])
    assert mismatch.flag_threshold(errors, raised) == pytest.approx(42 * PS)


@pytest.mark.parametrize("raised, words", [
    ([True, True, True], "already"),
    ([False, False, False], "no flag"),
])
def test_threshold_not_bracketed_fails(raised, words):
    with pytest.raises(MeasureError, match=words):
        mismatch.flag_threshold(np.array([10, 20, 30]) * PS, np.array(raised))


def test_threshold_garbled_fails():
    with pytest.raises(MeasureError):
        mismatch.flag_threshold(np.array([10, 20, 30]) * PS, np.array([0, 1, 1]))
    with pytest.raises(MeasureError, match="increasing"):
        mismatch.flag_threshold(np.array([30, 20, 10]) * PS, np.array([False, True, True]))


# WINDOW AND WORST

def test_window_is_the_smaller_side_in_either_order():
    assert mismatch.window_of(60 * PS, 45 * PS) == pytest.approx(45 * PS)
    assert mismatch.window_of(45 * PS, 60 * PS) == pytest.approx(45 * PS)


def test_window_of_missing_side_fails():
    with pytest.raises(MeasureError):
        mismatch.window_of(None, 45 * PS)


def test_worst_balance_takes_magnitude_in_either_order():
    assert mismatch.worst_balance([0.4, -0.9]) == pytest.approx(0.9)
    assert mismatch.worst_balance([-0.9, 0.4]) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        mismatch.worst_balance([])


def test_window_margin():
    assert mismatch.window_margin(60.0, 12.0) == pytest.approx(33.0)
    assert mismatch.window_margin(20.0, 12.0) == pytest.approx(-7.0)
    with pytest.raises(MeasureError):
        mismatch.window_margin(60.0, -1.0)


# SEARCH AGAINST THE 1 PS SWEEP

def run_chooser(chooser, flag):
    while (error := chooser.next_error()) is not None:
        chooser.record(error, flag(error))
    return chooser.threshold()


def step_flag(threshold):
    return lambda error: error >= threshold


@pytest.mark.parametrize("threshold", [2, 3, 17, 75, 76, 77, 149, 150])
@pytest.mark.parametrize("guess", [1, 60, 75, 76, 80, 150])
def test_search_equals_the_sweep(threshold, guess):
    swept = run_chooser(mismatch.Sweep(range(0, 151)), step_flag(threshold))
    searched = run_chooser(mismatch.Search(guess), step_flag(threshold))
    assert searched == swept == threshold


def test_search_ends_on_a_quiet_error_under_a_raising_one():
    search = mismatch.Search(76)
    assert run_chooser(search, step_flag(71)) == 71
    assert search.results[70] is False and search.results[71] is True
    # a small offset from the guess costs a few errors
    assert len(search.results) <= 6


def test_search_from_both_sides_of_the_guess():
    above, below = mismatch.Search(70), mismatch.Search(80)
    assert run_chooser(above, step_flag(75)) == run_chooser(below, step_flag(75)) == 75
    assert min(above.results) == 70 and max(below.results) == 80


def test_search_catches_a_flag_that_falls_again():
    # raises at 72 and 73, quiet at 74: a sweep from below answers 72, so the search must not
    # quietly answer anything else
    flag = lambda error: error in (72, 73) or error >= 80
    search = mismatch.Search(74)
    with pytest.raises(MeasureError, match="quiet|raises"):
        for error in (74, 73, 80, 79):
            search.record(error, flag(error))


def test_search_without_a_raise_fails():
    with pytest.raises(MeasureError, match="no error up to 150"):
        run_chooser(mismatch.Search(76), lambda error: False)


def test_search_raised_at_one_ps_fails():
    # a threshold at 1 ps has no quiet error under it, where a sweep from 0 would answer 1
    with pytest.raises(MeasureError, match="1 ps already"):
        run_chooser(mismatch.Search(76), lambda error: True)


def test_search_holds_to_its_count():
    search = mismatch.Search(76, tests=3)
    with pytest.raises(MeasureError, match="used 3"):
        run_chooser(search, step_flag(10))


def test_search_guess_outside_fails():
    with pytest.raises(MeasureError):
        mismatch.Search(0)
    with pytest.raises(MeasureError):
        mismatch.Search(151)


def test_unfinished_chooser_has_no_answer():
    with pytest.raises(MeasureError, match="not finished"):
        mismatch.Search(76).threshold()
    with pytest.raises(MeasureError, match="not finished"):
        mismatch.Sweep([70, 71]).threshold()


def test_sweep_tests_in_order_and_takes_the_first_raise():
    sweep = mismatch.Sweep([72, 73, 74, 75, 76])
    order = []
    while (error := sweep.next_error()) is not None:
        order.append(error)
        sweep.record(error, error in (74, 76))
    assert order == [72, 73, 74, 75, 76]
    assert sweep.threshold() == 74


# WINDOW CYCLES

def test_cycle_edges_lag_after_and_lead_before():
    ref = mismatch.WINDOW_FIRST + 3 * mismatch.WINDOW_PERIOD
    assert mismatch.cycle_edge(3, "lag", 20) == pytest.approx(ref + 20 * PS)
    assert mismatch.cycle_edge(3, "lead", 20) == pytest.approx(ref - 20 * PS)


def test_lead_edges_come_after_the_pause_two_cycles_earlier():
    # the error of a cycle is set at the pause after the cycle two before it
    latest = mismatch.WINDOW_FIRST + mismatch.PAUSE_AFTER
    assert mismatch.cycle_edge(2, "lead", mismatch.ERROR_MAX) > latest
    assert mismatch.READ_AFTER < mismatch.PAUSE_AFTER < mismatch.WINDOW_PERIOD


def pulse_values(text):
    return [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]


def test_fb_pulse_is_centred_on_its_edge_and_repeats_after_the_pause():
    low, high, delay, rise, fall, width, repeat = pulse_values(mismatch.fb_pulse(VDD, 4, "lead", 30))
    ref = mismatch.WINDOW_FIRST + 4 * mismatch.WINDOW_PERIOD
    assert (low, high) == (0, VDD)
    assert delay + 0.5 * rise == pytest.approx(ref - 30 * PS)
    assert delay + rise + width + 0.5 * fall == pytest.approx(ref - 30 * PS + 0.5 * mismatch.WINDOW_PERIOD)
    # its repeat falls after the pause that sets cycle 6 and before cycle 6's earliest edge
    assert delay + repeat == pytest.approx(ref + mismatch.REPEAT_AFTER)
    assert ref + mismatch.PAUSE_AFTER < delay + repeat < mismatch.cycle_edge(6, "lead", mismatch.ERROR_MAX) - rise


class FakeDetector:
    """Stands in for the staged window run: flags from each cycle's fb edge against thresholds."""

    def __init__(self, lag, lead):
        self.thresholds = {"lag": lag, "lead": lead}
        self.edges = {}
        self.tested = []

    def take(self, text):
        values = pulse_values(text)
        edge = values[2] + 0.5 * values[3]
        cycle = round((edge - mismatch.WINDOW_FIRST) / mismatch.WINDOW_PERIOD)
        self.edges[cycle] = edge

    def raised(self, cycle):
        error = (self.edges[cycle] - mismatch.WINDOW_FIRST - cycle * mismatch.WINDOW_PERIOD) / PS
        side = "lag" if error > 0 else "lead"
        return round(abs(error)) >= self.thresholds[side] if round(abs(error)) else False

    def staged(self, workdir, name, circuit, tran, probes, stop, plan):
        for source in ("Vfbeven", "Vfbodd"):
            line = next(line for line in circuit.splitlines() if line.startswith(source))
            self.take(line[line.index("pulse"):])
        last = False
        while not last:
            t = np.arange(0, stop + 0.5 * PS, 1 * PS)
            flag = np.zeros_like(t)
            for cycle in self.edges:
                start = mismatch.WINDOW_FIRST + cycle * mismatch.WINDOW_PERIOD + 0.61 * NS
                if start < t[-1] and self.raised(cycle):
                    flag[(t >= start) & (t < start + mismatch.WINDOW_PERIOD)] = VDD
            commands, stop, last = plan({"time": t, "early": flag, "late": flag})
            for command in commands:
                values = command[command.index("= [") + 3:command.rindex("]")]
                self.take(f"pulse({values})")
        return None


@pytest.mark.parametrize("lag, lead", [(77, 76), (70, 84), (90, 61)])
def test_window_run_finds_both_thresholds(monkeypatch, tmp_path, lag, lead):
    detector = FakeDetector(lag, lead)
    monkeypatch.setattr(mismatch.spice_run, "staged", detector.staged)
    env = mismatch.spice_run.Env(header=tmp_path / "h", netlist=None, workdir=tmp_path, vdd=VDD,
                                 corner="tt", rscale=1, cscale=1, cwire=1.5e-16, process="tt")
    choosers = {side: mismatch.Search(76) for side in mismatch.SIDES}
    found = mismatch.run_window(env, tmp_path / "lib", (0.29, 0.37, 0.37), choosers, None)
    assert found == {"lag": lag, "lead": lead}
    # lag on odd cycles, lead on even ones
    assert all((detector.edges[c] > mismatch.WINDOW_FIRST + c * mismatch.WINDOW_PERIOD) == (c % 2 == 1)
               for c in detector.edges if c and detector.raised(c))


def test_window_run_repeats_once_at_half_the_step(monkeypatch, tmp_path):
    detector = FakeDetector(77, 76)
    steps = []

    def staged(workdir, name, circuit, tran, probes, stop, plan):
        steps.append(float(tran.split()[4]))
        if len(steps) == 1:
            raise mismatch.spice_run.StepError("timestep too small")
        detector.edges.clear()
        return detector.staged(workdir, name, circuit, tran, probes, stop, plan)

    monkeypatch.setattr(mismatch.spice_run, "staged", staged)
    env = mismatch.spice_run.Env(header=tmp_path / "h", netlist=None, workdir=tmp_path, vdd=VDD,
                                 corner="tt", rscale=1, cscale=1, cwire=1.5e-16, process="tt")
    choosers = {side: mismatch.Search(76) for side in mismatch.SIDES}
    found = mismatch.run_window(env, tmp_path / "lib", (0.29, 0.37, 0.37), choosers, None)
    assert found == {"lag": 77, "lead": 76}
    assert steps == [mismatch.WINDOW_TMAX, 0.5 * mismatch.WINDOW_TMAX]


def test_window_run_with_a_flag_at_zero_error_fails(monkeypatch, tmp_path):
    detector = FakeDetector(77, 76)
    detector.raised = lambda cycle: True
    monkeypatch.setattr(mismatch.spice_run, "staged", detector.staged)
    env = mismatch.spice_run.Env(header=tmp_path / "h", netlist=None, workdir=tmp_path, vdd=VDD,
                                 corner="tt", rscale=1, cscale=1, cwire=1.5e-16, process="tt")
    with pytest.raises(MeasureError, match="zero phase error"):
        mismatch.run_window(env, tmp_path / "lib", (0.29, 0.37, 0.37),
                            {side: mismatch.Search(76) for side in mismatch.SIDES}, None)


def test_tolerance_shift_takes_the_worse_pump_in_either_order():
    first, second = {"icp1": 0.40, "icp2": -2.20}, {"icp1": 0.45, "icp2": -2.28}
    assert mismatch.tolerance_shift(first, second) == pytest.approx(0.08)
    assert mismatch.tolerance_shift(second, first) == pytest.approx(0.08)
    with pytest.raises(MeasureError):
        mismatch.tolerance_shift({"icp1": 0.4}, second)


def test_released_guess_leaves_the_reset_nets_free():
    held = {"rst": 0.7, "rstsrc": 0.7, "xpfd.rstb": 0.0, "xpfd.rsti": 0.0, "xpfd.rstib": 0.7,
            "xpfd.mu": 0.7, "up": 0.0, "xlock.early": 0.0, "xpfd.qu": 0.0}
    assert set(mismatch.without_reset(held)) == {"xpfd.mu", "up", "xlock.early", "xpfd.qu"}


# LOCK OFFSETS AND PERIODIC JITTER

def test_lock_offset_is_icp2_less_icp1():
    # icp1 at -16 ps locks the loop 16 ps late, where icp2 at +8 ps delivers 24 ps of charge
    offsets = mismatch.lock_offsets([-16.0, 10.0], [8.0, -4.0])
    assert offsets == pytest.approx([24.0, -14.0])


def test_lock_offsets_of_unequal_lists_fail():
    with pytest.raises(MeasureError):
        mismatch.lock_offsets([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        mismatch.lock_offsets([1.0, float("nan")], [1.0, 2.0])


def test_ps_per_fc_of_two_kicks():
    # 2 fC moving the edges 5.6 ps earlier, and -2 fC moving them 5.4 ps later: 2.75 ps/fC
    kicks = [(-5.6 * PS, 2e-15), (5.4 * PS, -2e-15)]
    assert mismatch.ps_per_fc(kicks) == pytest.approx(2.75)
    assert mismatch.ps_per_fc(kicks[::-1]) == pytest.approx(2.75)


def test_ps_per_fc_of_disagreeing_or_empty_kicks_fails():
    with pytest.raises(MeasureError, match="opposite"):
        mismatch.ps_per_fc([(-5.6 * PS, 2e-15), (-5.4 * PS, -2e-15)])
    with pytest.raises(MeasureError):
        mismatch.ps_per_fc([(0.0, 2e-15)])
    with pytest.raises(MeasureError):
        mismatch.ps_per_fc([])


def test_periodic_jitter_of_a_known_offset():
    # 10 ps at 15 uA is 0.15 fC, at 10 ps/fC 1.5 ps
    assert mismatch.periodic_jitter_pp(10.0, 15e-6, 10.0) == pytest.approx(1.5)
    assert mismatch.periodic_jitter_pp(-10.0, 15e-6, 10.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        mismatch.periodic_jitter_pp(10.0, 0.0, 10.0)


# START STATE

def test_quiet_before_passes_a_low_signal_and_fails_a_high_one():
    t = np.arange(0, 1 * NS, 1 * PS)
    low = np.where(t < 0.5 * NS, 1e-6, VDD)
    mismatch.quiet_before(t, low, 0.4 * NS, VDD, "up")
    with pytest.raises(MeasureError, match="reaches"):
        mismatch.quiet_before(t, low, 0.6 * NS, VDD, "up")
    with pytest.raises(MeasureError, match="no sample"):
        mismatch.quiet_before(t + 1 * NS, low, 0.4 * NS, VDD, "up")


# PUMP INPUT LOAD

def test_input_load_keeps_the_gated_devices_on_the_output():
    text = (CASES / "cp_small.sp").read_text()
    load = mismatch.input_load(text)
    lines = [line.split() for line in load.splitlines() if line.startswith("N")]
    assert [words[0] for words in lines] == ["Nmupo", "Nmdb1p", "Nmdno", "Nmdnd"]
    # drains and sources off the ports go to out; gates, rails and sizes stay
    assert lines[0][1:5] == ["out", "up", "out", "vss"]
    assert lines[1][1:5] == ["out", "upb", "vdd", "vdd"]
    assert "nfin=8" in lines[2] and "$" not in load
    assert load.splitlines()[0].startswith(".subckt cp_inputs up upb dn dnb out vdd vss")


def test_input_load_of_a_missing_or_garbled_cell_fails():
    text = (CASES / "cp_small.sp").read_text()
    with pytest.raises(mismatch.SimError):
        mismatch.input_load(text, cell="pfd")
    with pytest.raises(mismatch.SimError, match="port"):
        mismatch.input_load(text.replace(" dnb c0", " c0"))
    with pytest.raises(mismatch.SimError, match="no device"):
        mismatch.input_load(".subckt cp up upb dn dnb out vdd vss\nR1 out vss 1k\n.ends cp\n")
