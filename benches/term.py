"""Judge of the single-term slice: reads the waveforms benches/term.sp wrote and prints its figures."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIGURATIONS = 27
VECTORS = 8
FINE = "term_fine.txt"
COARSE = "term_coarse_{}"
SWITCHING = "term_switching.txt"
# Levels as fractions of VDD: a logic level must lie within 10% of its rail
HIGH = 0.9
LOW = 0.1
HALF = 0.5
# Y's fall after REQ's, both at half the supply. It passes fe_oterm's local inverse and its NOR
# (doc/cells.md, The single-term slice), and stays well below the fall of a Y that REQ does not gate.
GATE_PS = 200.0
FINE_COLUMNS = ("v(aux)", "v(req)", "v(x1)", "v(x2)", "v(x3)", "v(lit1)", "v(lit2)", "v(lit3)",
                "v(xand1.q)", "v(xand2.q)", "v(xand3.q)", "v(xhead.x1)", "v(d1)", "v(t)",
                "v(l)", "v(y)", "v(done)")
COARSE_COLUMNS = ("v(aux)", "v(req)", "v(x1)", "v(x2)", "v(x3)", "v(lit1)", "v(lit2)", "v(lit3)",
                  "v(xand1.q)", "v(xand2.q)", "v(xand3.q)", "v(t)", "v(y)")


class JudgeError(Exception):
    pass


@dataclass
class Waves:
    source: str
    time: list
    columns: dict

    @property
    def vdd(self):
        return self.columns["v(aux)"][0]

    def at(self, name, when):
        """The value of one column at time when, between its two nearest points."""
        values = self.columns[name]
        time = self.time
        if not time[0] <= when <= time[-1]:
            raise JudgeError(f"{self.source}: no {name} at {when:.4e} s, past the run's end")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        if time[high] == time[low]:
            return values[high]
        share = (when - time[low]) / (time[high] - time[low])
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, rising, start=None, stop=None):
        """Times at which a column passes level in one sense, between start and stop."""
        values = self.columns[name]
        found = []
        for index in range(1, len(self.time)):
            before, after = values[index - 1], values[index]
            if rising and not before < level <= after:
                continue
            if not rising and not before > level >= after:
                continue
            share = (level - before) / (after - before)
            when = self.time[index - 1] + share * (self.time[index] - self.time[index - 1])
            if (start is None or when >= start) and (stop is None or when <= stop):
                found.append(when)
        return found

    def lowest(self, name, start, stop):
        inside = [value for when, value in zip(self.time, self.columns[name]) if start <= when <= stop]
        return min([self.at(name, start), self.at(name, stop), *inside])

    def highest(self, name, start, stop):
        inside = [value for when, value in zip(self.time, self.columns[name]) if start <= when <= stop]
        return max([self.at(name, start), self.at(name, stop), *inside])


def read_waves(path, columns):
    """A wrdata file with one time column and the named columns; any other form fails."""
    path = Path(path)
    if not path.is_file():
        raise JudgeError(f"{path}: no such file; benches/term.sp did not write it")
    lines = path.read_text().splitlines()
    if not lines:
        raise JudgeError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time" or tuple(names[1:]) != columns:
        raise JudgeError(f"{path}:1: columns {' '.join(names)}, expected time {' '.join(columns)}")
    time, data = [], {name: [] for name in columns}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise JudgeError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise JudgeError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise JudgeError(f"{path}:{number}: a value is not finite")
        if time and values[0] < time[-1]:
            raise JudgeError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for name, value in zip(columns, values[1:]):
            data[name].append(value)
    if len(time) < 2:
        raise JudgeError(f"{path}: fewer than two points")
    waves = Waves(str(path), time, data)
    if not waves.vdd > 0:
        raise JudgeError(f"{path}: v(aux) is {waves.vdd}, not a supply")
    return waves


@dataclass
class Phase:
    start: float
    stop: float


def evaluates(waves):
    """Each evaluate, from REQ's rise to its fall at half the supply."""
    half = HALF * waves.vdd
    rises = waves.crossings("v(req)", half, True)
    falls = waves.crossings("v(req)", half, False)
    phases = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if not after:
            raise JudgeError(f"{waves.source}: REQ rises at {rise:.4e} s and never falls")
        phases.append(Phase(rise, after[0]))
    return phases


def precharges(waves):
    """Each precharge after an evaluate, from REQ's fall to its next rise or the run's end."""
    half = HALF * waves.vdd
    rises = waves.crossings("v(req)", half, True)
    phases = []
    for fall in waves.crossings("v(req)", half, False):
        after = [rise for rise in rises if rise > fall]
        phases.append(Phase(fall, after[0] if after else waves.time[-1]))
    return phases


def end_of_evaluate(waves, phase):
    """The moment REQ starts to fall: its pass through 90% of the supply."""
    found = waves.crossings("v(req)", HIGH * waves.vdd, False, start=phase.start, stop=phase.stop)
    if not found:
        raise JudgeError(f"{waves.source}: REQ falls at {phase.stop:.4e} s without passing 90%")
    return found[-1]


def level(value, vdd):
    """1 or 0 for a value within 10% of a rail, None between."""
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    return None


def configuration(waves, when):
    """Bits and literal senses of the three inputs at one time: a literal that reads x's
    complement has sense 1."""
    vdd = waves.vdd
    bits = tuple(int(waves.at(f"v(xand{index}.q)", when) > HALF * vdd) for index in (1, 2, 3))
    senses = []
    for index in (1, 2, 3):
        literal = waves.at(f"v(lit{index})", when) > HALF * vdd
        value = waves.at(f"v(x{index})", when) > HALF
        senses.append(int(literal != value))
    return bits, tuple(senses)


def vector(waves, when):
    return tuple(int(waves.at(f"v(x{index})", when) > HALF) for index in (1, 2, 3))


def term_value(bits, senses, inputs):
    """T of the configured term: 1 unless a set bit's literal is 1."""
    return int(not any(bit and (value != sense) for bit, sense, value in zip(bits, senses, inputs)))


@dataclass
class Verdict:
    configuration: tuple
    vectors: set
    errors: list


def rise(waves, name, start, stop):
    """The largest rise of a column above its lowest value so far, between start and stop."""
    lowest, largest = waves.at(name, start), 0.0
    for when, value in zip(waves.time, waves.columns[name]):
        if start <= when <= stop:
            lowest = min(lowest, value)
            largest = max(largest, value - lowest)
    return max(largest, waves.at(name, stop) - lowest)


def judge_precharge(waves, phase):
    """Y falls within GATE_PS of REQ and never rises again; T and Y are 0 at the end."""
    vdd = waves.vdd
    half = HALF * vdd
    errors = []
    watched = phase.start
    if waves.at("v(y)", phase.start) > half:
        falls = waves.crossings("v(y)", half, False, start=phase.start, stop=phase.stop)
        if not falls:
            return [f"{phase.start:.4e} s: Y does not fall in the precharge"]
        delay = (falls[0] - phase.start) * 1e12
        if delay > GATE_PS:
            errors.append(f"{phase.start:.4e} s: Y falls {delay:.0f} ps after REQ, "
                          f"more than {GATE_PS:.0f} ps")
        watched = falls[0]
    end = phase.stop
    if phase.stop < waves.time[-1]:
        end = waves.crossings("v(req)", LOW * vdd, True, start=phase.start)[0]
    risen = rise(waves, "v(y)", watched, end)
    if risen > LOW * vdd:
        errors.append(f"{phase.start:.4e} s: Y rises by {risen:.3f} V in the precharge")
    for name in ("v(t)", "v(y)"):
        if level(waves.at(name, end), vdd) != 0:
            errors.append(f"{end:.4e} s: {name} is {waves.at(name, end):.3f} V at the end of "
                          f"the precharge")
    return errors


def judge_function(waves):
    """T and Y at the end of every evaluate and precharge, and Y's fall and quiet in precharge."""
    vdd = waves.vdd
    phases = evaluates(waves)
    if len(phases) != VECTORS:
        raise JudgeError(f"{waves.source}: {len(phases)} evaluates, expected {VECTORS}")
    # The bits as set by initial condition; a bit that flips later shows as an error
    bits = configuration(waves, waves.time[0])[0]
    senses = configuration(waves, end_of_evaluate(waves, phases[0]))[1]
    errors, seen = [], set()
    for phase in phases:
        end = end_of_evaluate(waves, phase)
        inputs = vector(waves, end)
        seen.add(inputs)
        if configuration(waves, end) != (bits, senses):
            errors.append(f"{end:.4e} s: bits or literal senses are not those configured")
        expected = term_value(bits, senses, inputs)
        for name in ("v(t)", "v(y)"):
            got = level(waves.at(name, end), vdd)
            if got != expected:
                errors.append(f"{end:.4e} s: {name} is {waves.at(name, end):.3f} V after the "
                              f"evaluate of {inputs}, expected {expected}")
    for phase in precharges(waves):
        errors += judge_precharge(waves, phase)
    key = tuple((bit, sense if bit else None) for bit, sense in zip(bits, senses))
    return Verdict(key, seen, errors)


def function_errors(folder):
    """Errors of all configurations; a missing, repeated or incomplete configuration fails."""
    verdicts = [judge_function(read_waves(Path(folder) / COARSE.format(index), COARSE_COLUMNS))
                for index in range(CONFIGURATIONS)]
    keys = set()
    for index, verdict in enumerate(verdicts):
        if verdict.configuration in keys:
            raise JudgeError(f"{COARSE.format(index)}: configuration {verdict.configuration} again")
        keys.add(verdict.configuration)
        if len(verdict.vectors) != VECTORS:
            raise JudgeError(f"{COARSE.format(index)}: {len(verdict.vectors)} distinct vectors, "
                             f"expected {VECTORS}")
    return [error for verdict in verdicts for error in verdict.errors]


def read_switching(folder):
    path = Path(folder) / SWITCHING
    if not path.is_file():
        raise JudgeError(f"{path}: no such file; the deck's DC sweep did not write it")
    fields = path.read_text().split()
    if len(fields) != 1:
        raise JudgeError(f"{path}: expected one number, found '{path.read_text().strip()}'")
    try:
        value = float(fields[0])
    except ValueError:
        raise JudgeError(f"{path}: '{fields[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise JudgeError(f"{path}: switching point {value} V")
    return value


class CircuitError(Exception):
    """The slice did not do what a margin is measured on, so that margin has no value."""


@dataclass
class Margins:
    """Each margin, or None with the reason in failures."""
    share_mv: float = None
    d1_ps: float = None
    or_ps: float = None
    failures: tuple = ()


def conducting(waves, when):
    """How many crosspoints on F conduct: a set bit with its literal high."""
    half = HALF * waves.vdd
    return sum(waves.at(f"v(xand{index}.q)", when) > half and waves.at(f"v(lit{index})", when) > half
               for index in (1, 2, 3))


def settling(waves, phase, end):
    """When Y last rose through 90% of the supply in an evaluate, or its end if Y ends below."""
    high = HIGH * waves.vdd
    rises = waves.crossings("v(y)", high, True, start=phase.start, stop=end)
    if waves.at("v(y)", end) < high or not rises:
        return phase.stop
    return rises[-1]


def one_rise(waves, name, label, phase):
    rises = waves.crossings(name, HALF * waves.vdd, True, start=phase.start, stop=phase.stop)
    if len(rises) != 1:
        raise CircuitError(f"{waves.source}: {label} rises {len(rises)} times in the evaluate at "
                           f"{phase.start:.4e} s")
    return rises[0]


def share_margin(waves, phases, switching):
    """Lowest X1 less the switching point, in V, over the evaluates with no crosspoint on."""
    return min(waves.lowest("v(xhead.x1)", phase.start, phase.stop) - switching
               for phase in phases)


def d1_margin(waves, phases):
    """D1 at half the supply less X1 at 10% of VDD, in s, over the evaluates with one crosspoint on."""
    margins = []
    for phase in phases:
        d1 = one_rise(waves, "v(d1)", "D1", phase)
        falls = waves.crossings("v(xhead.x1)", LOW * waves.vdd, False, start=phase.start,
                                stop=phase.stop)
        if not falls:
            raise CircuitError(f"{waves.source}: X1 is not discharged in the evaluate at "
                               f"{phase.start:.4e} s, where one crosspoint conducts")
        margins.append(d1 - falls[0])
    return min(margins)


def or_margin(waves, phases):
    """fe_dly's Y at half the supply less Y settled, in s, over the evaluates that pull L down."""
    return min(one_rise(waves, "v(done)", "fe_dly's Y", phase)
               - settling(waves, phase, end_of_evaluate(waves, phase)) for phase in phases)


def judge_margins(waves, switching):
    """The least share, D1 and OR margins over the evaluates that each margin reads.

    A run without an evaluate for a margin fails; a margin whose waveform the slice does not
    produce is left without a value, with its reason.
    """
    by_count = {0: [], 1: []}
    for phase in evaluates(waves):
        count = conducting(waves, end_of_evaluate(waves, phase))
        if count in by_count:
            by_count[count].append(phase)
    for name, count in (("share and OR", 0), ("D1", 1)):
        if not by_count[count]:
            raise JudgeError(f"{waves.source}: no evaluate for the {name} margin")
    margins, failures = {}, []
    for name, measure, scale in (
            ("share_mv", lambda: share_margin(waves, by_count[0], switching), 1e3),
            ("d1_ps", lambda: d1_margin(waves, by_count[1]), 1e12),
            ("or_ps", lambda: or_margin(waves, by_count[0]), 1e12)):
        try:
            margins[name] = measure() * scale
        except CircuitError as error:
            failures.append(str(error))
    return Margins(**margins, failures=tuple(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/term.py", description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("benches/term.py: no run folder and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        errors = function_errors(args.folder)
        margins = judge_margins(read_waves(Path(args.folder) / FINE, FINE_COLUMNS),
                                read_switching(args.folder))
    except JudgeError as error:
        print(f"benches/term.py: {error}", file=sys.stderr)
        return 1
    for error in errors[:20]:
        print(f"term error: {error}")
    print(f"errors = {len(errors)}")
    # A margin without a value is left unprinted, and signoff fails its row for the missing figure
    for failure in margins.failures:
        print(f"term margin not measured: {failure}")
    for name, value in (("share_margin_mv", margins.share_mv), ("d1_margin_ps", margins.d1_ps),
                        ("or_margin_ps", margins.or_ps)):
        if value is not None:
            print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
