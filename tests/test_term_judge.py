"""benches/term.py on drawn waveforms of the single-term slice."""

import importlib.util
import itertools
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "term"
spec = importlib.util.spec_from_file_location("term_judge", ROOT / "benches" / "term.py")
term = importlib.util.module_from_spec(spec)
spec.loader.exec_module(term)

VDD = 1.2
PRECHARGE = 1e-9
EVALUATE = 2e-9
CYCLE = PRECHARGE + EVALUATE
RAMP = 50e-12
EDGE = 1e-12


def ramp_up(start, level=VDD, width=RAMP):
    return [(start, 0.0), (start + width, level)]


def ramp_down(start, level=VDD, width=RAMP):
    return [(start, level), (start + width, 0.0)]


class Slice:
    """Breakpoints of every column of one run, eight cycles of one configuration."""

    def __init__(self, bits=(1, 1, 1), senses=(0, 0, 0), vectors=None, cycles=8):
        self.bits, self.senses = bits, senses
        self.vectors = vectors or [tuple((index >> shift) & 1 for shift in (2, 1, 0))
                                   for index in range(cycles)]
        self.y_fall = 100e-12
        self.y_rise_in_precharge = {}
        self.t_level = {}
        self.y_level = {}
        self.x1_lowest = {}
        self.x1_fall = {}
        self.y_settle = {}
        self.done_at = EVALUATE - 200e-12

    def evaluate_start(self, cycle):
        return PRECHARGE + cycle * CYCLE

    def value(self, inputs):
        return int(not any(bit and value != sense
                           for bit, sense, value in zip(self.bits, self.senses, inputs)))

    def columns(self):
        points = {name: [(0.0, 0.0)] for name in term.FINE_COLUMNS}
        points["v(aux)"] = [(0.0, VDD)]
        for index in (1, 2, 3):
            points[f"v(xand{index}.q)"] = [(0.0, VDD * self.bits[index - 1])]
        points["v(xhead.x1)"] = [(0.0, VDD)]
        end = PRECHARGE + len(self.vectors) * CYCLE
        for cycle, inputs in enumerate(self.vectors):
            start = self.evaluate_start(cycle)
            stop = start + EVALUATE
            change = start - PRECHARGE / 2
            points["v(req)"] += ramp_up(start) + ramp_down(stop)
            for index, value in enumerate(inputs, 1):
                points[f"v(x{index})"] += [(change, points[f"v(x{index})"][-1][1]),
                                           (change + EDGE, float(value))]
                literal = value != self.senses[index - 1]
                if literal:
                    points[f"v(lit{index})"] += ramp_up(start + 250e-12) + ramp_down(stop)
            true = self.value(inputs)
            conducting = sum(bit and value != sense
                             for bit, sense, value in zip(self.bits, self.senses, inputs))
            points["v(d1)"] += ramp_up(start + 900e-12) + ramp_down(stop + 100e-12)
            points["v(done)"] += ramp_up(start + self.done_at) + ramp_down(stop + 150e-12)
            if conducting:
                fall = self.x1_fall.get(cycle, 600e-12)
                points["v(xhead.x1)"] += [(start, VDD), (start + 100e-12, 0.75),
                                          (start + fall - 50e-12, 0.75), (start + fall + 50e-12, 0.0),
                                          (stop + 200e-12, 0.0), (stop + 400e-12, VDD)]
            else:
                lowest = self.x1_lowest.get(cycle, 0.7)
                points["v(xhead.x1)"] += [(start, VDD), (start + 100e-12, 0.75),
                                          (start + 950e-12, lowest), (start + 1100e-12, VDD)]
            t_high = self.t_level.get(cycle, VDD if true else 0.0)
            y_high = self.y_level.get(cycle, VDD if true else 0.0)
            points["v(t)"] += ramp_up(start + 1000e-12, t_high, 100e-12) + \
                ramp_down(stop + 50e-12, t_high, 100e-12)
            settle = start + self.y_settle.get(cycle, 1300e-12)
            fall = stop + RAMP / 2 + self.y_fall
            points["v(y)"] += [(settle - 100e-12, 0.0), (settle, y_high), (fall - 50e-12, y_high),
                               (fall, y_high / 2), (fall + 50e-12, 0.0)]
            bump = self.y_rise_in_precharge.get(cycle)
            if bump:
                points["v(y)"] += [(stop + 400e-12, 0.0), (stop + 500e-12, bump),
                                   (stop + 600e-12, 0.0)]
        for name in points:
            points[name].append((end, points[name][-1][1]))
        return points

    def waves(self, columns=term.FINE_COLUMNS):
        points = self.columns()
        times = sorted({when for name in columns for when, _ in points[name]})
        data = {name: [interpolate(points[name], when) for when in times] for name in columns}
        return term.Waves("drawn", times, data)

    def write(self, path, columns=term.COARSE_COLUMNS):
        write_waves(path, self.waves(columns), columns)


def write_waves(path, waves, columns):
    lines = [" ".join(["time", *columns])]
    for index, when in enumerate(waves.time):
        lines.append(" ".join(f"{value:.9e}" for value in
                              [when, *(waves.columns[name][index] for name in columns)]))
    Path(path).write_text("\n".join(lines) + "\n")


def interpolate(points, when):
    ordered = sorted(points, key=lambda point: point[0])
    if when <= ordered[0][0]:
        return ordered[0][1]
    for (start, low), (stop, high) in zip(ordered, ordered[1:]):
        if start <= when <= stop:
            if stop == start:
                return high
            return low + (when - start) / (stop - start) * (high - low)
    return ordered[-1][1]


def all_configurations():
    for uses in itertools.product(range(3), repeat=3):
        yield tuple(int(use > 0) for use in uses), tuple(int(use == 2) for use in uses)


def write_run(folder, slices=None, switching="0.53"):
    slices = slices or [Slice(bits, senses) for bits, senses in all_configurations()]
    for index, one in enumerate(slices):
        one.write(folder / term.COARSE.format(index))
    fine = Slice((1, 1, 1), (0, 0, 0), cycles=3)
    fine.write(folder / term.FINE, term.FINE_COLUMNS)
    (folder / term.SWITCHING).write_text(f"{switching}\n")


# The function of the term

def test_every_configuration_and_vector_passes():
    for bits, senses in all_configurations():
        assert term.judge_function(Slice(bits, senses).waves(term.COARSE_COLUMNS)).errors == []


def test_configuration_is_read_from_bits_and_literals():
    verdict = term.judge_function(Slice((1, 0, 1), (1, 0, 0)).waves(term.COARSE_COLUMNS))
    assert verdict.configuration == ((1, 1), (0, None), (1, 0))
    assert len(verdict.vectors) == 8


def test_a_bit_that_flips_during_the_run_is_wrong():
    waves = Slice((1, 0, 1), (1, 0, 0)).waves(term.COARSE_COLUMNS)
    flip = PRECHARGE + 4 * CYCLE
    waves.columns["v(xand3.q)"] = [VDD if when < flip else 0.0 for when in waves.time]
    errors = term.judge_function(waves).errors
    assert len(errors) == 4 and all("bits or literal senses" in error for error in errors)


def test_term_value_of_a_literal_and_its_complement():
    assert term.term_value((1, 0, 0), (1, 0, 0), (1, 0, 0)) == 1
    assert term.term_value((1, 0, 0), (1, 0, 0), (0, 0, 0)) == 0
    assert term.term_value((1, 0, 0), (0, 0, 0), (0, 1, 1)) == 1
    assert term.term_value((0, 0, 0), (0, 0, 0), (1, 1, 1)) == 1


@pytest.mark.parametrize("name", ["t", "y"])
def test_a_high_level_just_below_ninety_percent_is_wrong(name):
    one = Slice((0, 0, 0))
    getattr(one, f"{name}_level")[3] = 0.89 * VDD
    errors = term.judge_function(one.waves(term.COARSE_COLUMNS)).errors
    assert len(errors) == 1 and f"v({name})" in errors[0]
    getattr(one, f"{name}_level")[3] = 0.91 * VDD
    assert term.judge_function(one.waves(term.COARSE_COLUMNS)).errors == []


def test_a_true_term_read_as_false_is_wrong():
    one = Slice((1, 1, 1), (0, 0, 0))
    one.t_level[0] = 0.0
    one.y_level[0] = 0.0
    errors = term.judge_function(one.waves(term.COARSE_COLUMNS)).errors
    assert len(errors) == 2


def test_y_falling_just_past_the_gate_delay_is_wrong():
    one = Slice((0, 0, 0))
    one.y_fall = term.GATE_PS * 1e-12 + 2e-12
    errors = term.judge_function(one.waves(term.COARSE_COLUMNS)).errors
    assert len(errors) == 8 and all("falls" in error for error in errors)
    one.y_fall = term.GATE_PS * 1e-12 - 2e-12
    assert term.judge_function(one.waves(term.COARSE_COLUMNS)).errors == []


def test_y_rising_in_the_precharge_just_past_a_tenth_is_wrong():
    one = Slice((1, 1, 1), (0, 0, 0))
    one.y_rise_in_precharge[5] = 0.11 * VDD
    errors = term.judge_function(one.waves(term.COARSE_COLUMNS)).errors
    assert len(errors) == 1 and "rises" in errors[0]
    one.y_rise_in_precharge[5] = 0.09 * VDD
    assert term.judge_function(one.waves(term.COARSE_COLUMNS)).errors == []


def test_rise_is_taken_over_the_lowest_value_so_far():
    waves = term.Waves("drawn", [0, 1, 2, 3, 4], {"v(y)": [0.6, 0.1, 0.3, 0.0, 0.2]})
    assert term.rise(waves, "v(y)", 0, 4) == pytest.approx(0.2)
    waves = term.Waves("drawn", [0, 1, 2, 3, 4], {"v(y)": [0.6, 0.0, 0.2, 0.1, 0.3]})
    assert term.rise(waves, "v(y)", 0, 4) == pytest.approx(0.3)


def test_seven_evaluates_fail():
    with pytest.raises(term.JudgeError, match="7 evaluates"):
        term.judge_function(Slice(cycles=7).waves(term.COARSE_COLUMNS))


def test_a_missing_configuration_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / term.COARSE.format(26)).unlink()
    with pytest.raises(term.JudgeError, match="no such file"):
        term.function_errors(tmp_path)


def test_a_repeated_configuration_fails(tmp_path):
    slices = [Slice(bits, senses) for bits, senses in all_configurations()]
    slices[26] = Slice((0, 0, 0))
    write_run(tmp_path, slices)
    with pytest.raises(term.JudgeError, match="again"):
        term.function_errors(tmp_path)


def test_a_repeated_vector_fails(tmp_path):
    slices = [Slice(bits, senses) for bits, senses in all_configurations()]
    slices[4] = Slice(slices[4].bits, slices[4].senses,
                      vectors=[(0, 0, 0)] * 2 + [(0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1),
                                                 (1, 1, 0), (1, 1, 1)])
    write_run(tmp_path, slices)
    with pytest.raises(term.JudgeError, match="7 distinct vectors"):
        term.function_errors(tmp_path)


# The margins

def fine(**changes):
    one = Slice((1, 1, 1), (0, 0, 0), cycles=3)
    for name, value in changes.items():
        getattr(one, name).update(value)
    return one.waves(term.FINE_COLUMNS)


def test_margins_of_the_drawn_slice():
    margins = term.judge_margins(fine(), 0.5)
    assert margins.share_mv == pytest.approx(200.0)
    # D1 at 900 ps plus half its ramp, X1 through 10% 600 ps plus a sixth of 100 ps
    crossing = 600e-12 - 50e-12 + (0.75 - 0.12) / 0.75 * 100e-12
    assert margins.d1_ps == pytest.approx((925e-12 - crossing) * 1e12)
    # fe_dly's Y at half its ramp after 1800 ps, Y at 90% a tenth before 1300 ps
    assert margins.or_ps == pytest.approx((1825e-12 - 1290e-12) * 1e12)


@pytest.mark.parametrize("order", [(0.65, 0.62), (0.62, 0.65)])
def test_share_margin_takes_the_lower_evaluate_in_either_order(order):
    one = Slice((1, 1, 1), (0, 0, 0), vectors=[(0, 0, 0), (0, 0, 1), (0, 0, 0)])
    one.x1_lowest.update({0: order[0], 2: order[1]})
    margins = term.judge_margins(one.waves(term.FINE_COLUMNS), 0.5)
    assert margins.share_mv == pytest.approx(120.0)


@pytest.mark.parametrize("order", [(600e-12, 700e-12), (700e-12, 600e-12)])
def test_d1_margin_takes_the_slower_discharge_in_either_order(order):
    margins = term.judge_margins(fine(x1_fall={1: order[0], 2: order[1]}), 0.5)
    crossing = 700e-12 - 50e-12 + (0.75 - 0.12) / 0.75 * 100e-12
    assert margins.d1_ps == pytest.approx((925e-12 - crossing) * 1e12)


@pytest.mark.parametrize("order", [(1300e-12, 1500e-12), (1500e-12, 1300e-12)])
def test_or_margin_takes_the_later_output_in_either_order(order):
    one = Slice((1, 1, 1), (0, 0, 0), vectors=[(0, 0, 0), (0, 0, 1), (0, 0, 0)])
    one.y_settle.update({0: order[0], 2: order[1]})
    margins = term.judge_margins(one.waves(term.FINE_COLUMNS), 0.5)
    assert margins.or_ps == pytest.approx((1825e-12 - 1490e-12) * 1e12)


def test_or_margin_is_negative_for_an_output_after_the_delay_line():
    one = Slice((1, 1, 1), (0, 0, 0), cycles=3)
    one.done_at = 1000e-12
    margins = term.judge_margins(one.waves(term.FINE_COLUMNS), 0.5)
    assert margins.or_ps == pytest.approx((1025e-12 - 1290e-12) * 1e12)


def test_an_undischarged_x1_with_a_crosspoint_on_leaves_the_d1_margin_without_a_value():
    one = Slice((1, 1, 1), (0, 0, 0), cycles=3)
    waves = one.waves(term.FINE_COLUMNS)
    waves.columns["v(xhead.x1)"] = [VDD] * len(waves.time)
    margins = term.judge_margins(waves, 0.5)
    assert margins.d1_ps is None
    assert len(margins.failures) == 1 and "not discharged" in margins.failures[0]
    assert margins.share_mv == pytest.approx(700.0) and margins.or_ps is not None


def test_a_delay_line_that_never_rises_leaves_the_or_margin_without_a_value():
    one = Slice((1, 1, 1), (0, 0, 0), cycles=3)
    waves = one.waves(term.FINE_COLUMNS)
    waves.columns["v(done)"] = [0.0] * len(waves.time)
    margins = term.judge_margins(waves, 0.5)
    assert margins.or_ps is None and margins.d1_ps is not None
    assert "fe_dly's Y rises 0 times" in margins.failures[0]


def test_d1_rising_twice_leaves_the_d1_margin_without_a_value():
    one = Slice((1, 1, 1), (0, 0, 0), cycles=3)
    waves = one.waves(term.FINE_COLUMNS)
    start = one.evaluate_start(1)
    waves.columns["v(d1)"] = [VDD if start + 0.9e-9 < when < start + 1.0e-9
                              or start + 1.2e-9 < when < start + EVALUATE else 0.0
                              for when in waves.time]
    margins = term.judge_margins(waves, 0.5)
    assert margins.d1_ps is None and "D1 rises 2 times" in margins.failures[0]


def test_main_leaves_out_a_margin_it_cannot_measure(tmp_path, capsys):
    write_run(tmp_path)
    waves = Slice((1, 1, 1), (0, 0, 0), cycles=3).waves(term.FINE_COLUMNS)
    waves.columns["v(xhead.x1)"] = [VDD] * len(waves.time)
    write_waves(tmp_path / term.FINE, waves, term.FINE_COLUMNS)
    assert term.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed and "share_margin_mv = " in printed
    assert "d1_margin_ps" not in printed and "X1 is not discharged" in printed


def test_a_fine_run_without_a_discharging_evaluate_fails():
    one = Slice((1, 1, 1), (0, 0, 0), vectors=[(0, 0, 0)])
    with pytest.raises(term.JudgeError, match="D1 margin"):
        term.judge_margins(one.waves(term.FINE_COLUMNS), 0.5)


# Inputs that cannot be read

@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("short_row.txt", "fields"),
    ("columns.txt", "columns"),
    ("backwards.txt", "backwards"),
    ("empty.txt", "empty"),
])
def test_unreadable_waves_fail(case, message):
    with pytest.raises(term.JudgeError, match=message):
        term.read_waves(CASES / case, ("v(aux)", "v(req)"))


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(term.JudgeError, match="no such file"):
        term.read_waves(tmp_path / "term_fine.txt", term.FINE_COLUMNS)


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("0.5 0.6", "one number"),
                                           ("half", "not a number"), ("nan", "switching point")])
def test_a_bad_switching_point_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / term.SWITCHING).write_text(text)
    with pytest.raises(term.JudgeError, match=message):
        term.read_switching(tmp_path)


def test_main_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert term.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "errors = 0" in printed
    assert "share_margin_mv = 170.0" in printed


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / term.FINE).unlink()
    assert term.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
