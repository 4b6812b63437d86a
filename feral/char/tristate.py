"""ngspice decks of a three-state output: its enable and disable arcs, and its capacitance."""

from dataclasses import dataclass

from feral.char import tables
from feral.char.bench import (MIDDLE, OVERRUN_NS, SETTLE_SHARE, edge_lines, ramp_ns, step_lines,
                              tail_ns)
from feral.char.latch import (GAP_NS, PASSIVE_NS, WRITE_NS, LatchError, Timeline, loads, volts,
                              window_edge, window_measures)

# The pull that charges a floating output to VDD before an enabling edge: 10 mS holds 1 pF to
# 100 ps, so PULL_NS leaves any load within the tables settled at VDD.
PULL_SIEMENS = 0.01
PULL_NS = 1.5
# The conductance turns on and off over this long.
PULL_EDGE_NS = 0.01
# A disable is done when the pull-down's current, with the output held at VDD/2, has fallen to
# this share of its on value; its transition runs from the upper share to the lower.
OFF_SHARE = 0.1
ON_SHARE = 0.9
# The least on-current (A) that counts as an enabled output in the disable run.
LEAST_ON_AMPERES = 1e-6


class ThreeStateError(LatchError):
    pass


class Sequence:
    """A Timeline that also tracks the latch's stored value and the pulls of the outputs."""

    def __init__(self, bench, latch, event, segments=1):
        # The latch starts open with its data at the event's stored value, which the operating
        # point then holds.
        levels = {**event.before, latch.enable_pin: latch.enable_level,
                  latch.data_in: event.stored}
        self.bench, self.latch = bench, latch
        self.timeline = Timeline(bench, levels, segments)
        self.stored = event.stored
        self.pulls = []

    @property
    def levels(self):
        return self.timeline.levels

    def is_open(self):
        return self.levels[self.latch.enable_pin] == self.latch.enable_level

    def writes(self, pin, level):
        """Whether moving pin to level writes the other value."""
        levels = {**self.levels, pin: level}
        return (levels[self.latch.enable_pin] == self.latch.enable_level
                and levels[self.latch.data_in] != self.stored)

    def edge(self, pin, level, ramp, after):
        window = self.timeline.edge(pin, level, ramp, after)
        if self.is_open():
            self.stored = self.levels[self.latch.data_in]
        return window

    def reach(self, event):
        """Edges on the fastest ramp that bring the inputs and the stored value to the event's."""
        latch = self.latch
        enable, data, opened = latch.enable_pin, latch.data_in, latch.enable_level
        fast = ramp_ns(tables.SLEWS[0])
        target = event.before
        if self.stored != event.stored:
            if self.is_open():
                self.edge(data, event.stored, fast, WRITE_NS)
            else:
                if self.levels[data] != event.stored:
                    self.edge(data, event.stored, fast, GAP_NS)
                self.edge(enable, opened, fast, WRITE_NS)
        if target[enable] != opened and self.is_open():
            self.edge(enable, not opened, fast, GAP_NS)
        for pin in sorted(target):
            if pin != enable and self.levels[pin] != target[pin]:
                if pin == data and self.is_open():
                    raise ThreeStateError(f"{self.bench.cell}: {data} cannot reach "
                                          f"{int(target[pin])} while the latch is open")
                self.edge(pin, target[pin], fast, GAP_NS)
        if target[enable] == opened and not self.is_open():
            self.edge(enable, opened, fast, GAP_NS)
        if self.stored != event.stored:
            raise ThreeStateError(f"{self.bench.cell}: the state before {event.pin} {event.edge} "
                                  f"stores {int(self.stored)}, not {int(event.stored)}")

    def pull(self):
        """Pull every floating output to VDD for PULL_NS, then let go."""
        start = self.timeline.time
        self.pulls.append((start, start + PULL_NS))
        self.timeline.time = start + PULL_NS + PULL_EDGE_NS + GAP_NS

    def alters(self):
        lines = self.timeline.alters()
        points = ["0 0"]
        for start, stop in self.pulls:
            points += [f"{start:.6g}n 0", f"{start + PULL_EDGE_NS:.6g}n {PULL_SIEMENS:.6g}",
                       f"{stop:.6g}n {PULL_SIEMENS:.6g}", f"{stop + PULL_EDGE_NS:.6g}n 0"]
        for pin in self.bench.floating:
            lines.append(f"alter @vpull_{pin.lower()}[pwl] = [ {' '.join(points)} ]")
        return lines


def arc_deck(bench, latch, points, hold_ns, steps, title, segments=1):
    """One tran per point (three-state arc, slew ns, load pF): the output, pulled to VDD and let
    go, falls as the enabling edge turns it on; the disabling edge then turns it off again.

    The enable window gives the delay, slew, energy and input charge; the disable window gives
    the energy and input charge. hold_ns(slew, load) is the enable window's length past its ramp.
    The output does not move in a disable window, which lasts WRITE_NS past its ramp where the
    edge writes the bit, and PASSIVE_NS otherwise. steps gives each point's Step, and segments
    the pieces of every ramp.
    """
    vdd = bench.vdd
    lines = bench.header(f"{bench.cell}: {title} at {bench.corner.name}") + [".control"]
    names, layout = [], []
    for number, ((arc, slew, load), step) in enumerate(zip(points, steps)):
        sequence = Sequence(bench, latch, arc.enable, segments)
        sequence.reach(arc.enable)
        sequence.pull()
        on, off = arc.enable, arc.disable
        enabled = sequence.edge(on.pin, on.edge == "rise", ramp_ns(slew), hold_ns(slew, load))
        sequence.reach(off)
        level = off.edge == "rise"
        after = WRITE_NS if sequence.writes(off.pin, level) else PASSIVE_NS
        disabled = sequence.edge(off.pin, level, ramp_ns(slew), after)
        lines += sequence.alters() + loads(bench, load) + step_lines(number, step)
        lines.append(f"tran $&step {sequence.timeline.time + OVERRUN_NS:.6g}n 0 $&step")
        names.append(f"step_{number}")
        for tag, event, output, out_edge, window in (
                (f"{number}_0", on, arc.output, "fall", enabled),
                (f"{number}_1", off, latch.probe(latch.stored), None, disabled)):
            measures, found = window_measures(tag, event.pin, event.edge, output, out_edge, window,
                                              vdd, tail_ns(step))
            lines += measures
            names += found
        # The bit that a write changes moves in either window, the output in the first only
        nodes = [*bench.outputs, latch.probe(latch.stored)]
        lines += edge_lines(number, nodes, vdd, [enabled, disabled]) + ["destroy all"]
        names.append(f"edge_{number}")
        layout.append((enabled, disabled, sequence.stored))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, layout


def arc_edges(bench, latch, points, figures, layout, settled=True):
    """Per point, the Edge of its enabling window (the output falls) and of its disabling one
    (Liberty's rise to z, with no delay or slew here). Each window must end with the output at
    0 and the stored value at its rail, unless settled is False."""
    result = []
    for number, ((arc, slew, load), (enabled, disabled, stored)) in enumerate(zip(points, layout)):
        where = f"{arc.pin} to {arc.output} at slew {slew} ns, load {load} pF"
        result.append([
            window_edge(bench, figures, f"{number}_0", arc.enable.edge, arc.output, "fall", False,
                        enabled[1] - enabled[0], 0.0, where, settled),
            window_edge(bench, figures, f"{number}_1", arc.disable.edge, latch.stored, "rise",
                        latch.level(latch.stored, stored), disabled[1] - disabled[0], 0.0,
                        f"{where}, turned off", settled)])
    return result


@dataclass
class Disable:
    """Turning a three-state output off: seconds from the input's 50% point to the pull-down's
    current falling to OFF_SHARE of its on value, and from ON_SHARE to OFF_SHARE."""
    delay: float
    transition: float


def disable_deck(bench, latch, points):
    """One tran per point (three-state arc, slew ns): each floating output is held at VDD/2, the
    enabling edge turns it on on the fastest ramp, and the disabling edge turns it off on the
    point's. Prints the pull-down's on-current (A) and the times of the input's 50% point and of
    the current's fall to ON_SHARE and OFF_SHARE of it (s)."""
    vdd = bench.vdd
    fast = ramp_ns(tables.SLEWS[0])
    lines = bench.header(f"{bench.cell}: three-state disables at {bench.corner.name}")
    lines += [f"vhold_{pin.lower()} {pin.lower()} 0 {vdd / 2:.6g}" for pin in bench.floating]
    lines.append(".control")
    names = []
    for number, (arc, slew) in enumerate(points):
        sequence = Sequence(bench, latch, arc.enable)
        sequence.reach(arc.enable)
        on = arc.enable
        sequence.edge(on.pin, on.edge == "rise", fast, WRITE_NS)
        sequence.reach(arc.disable)
        off = arc.disable
        start, stop = sequence.edge(off.pin, off.edge == "rise", ramp_ns(slew), WRITE_NS)
        step = min(ramp_ns(slew) / 25, 0.01)
        lines += sequence.timeline.alters()
        lines.append(f"tran {step:.6g}n {sequence.timeline.time + OVERRUN_NS:.6g}n 0 {step:.6g}n")
        current = f"i(vhold_{arc.output.lower()})"
        tag = f"{number}"
        lines += [
            f"meas tran on_{tag} find {current} at={start:.6g}n",
            f"let on_{tag} = -on_{tag}",
            f"let drawn = -{current}",
            f"meas tran middle_{tag} when v({off.pin.lower()})={MIDDLE * vdd:.6g} "
            f"td={start:.6g}n {off.edge}=1"]
        for label, share in (("upper", ON_SHARE), ("lower", OFF_SHARE)):
            lines += [f"let level = {share} * on_{tag}",
                      f"meas tran {label}_{tag} when drawn=$&level td={start:.6g}n fall=1"]
        lines += [f"meas tran end_{tag} find {current} at={stop:.6g}n"]
        for figure in ("on", "middle", "upper", "lower", "end"):
            lines.append(f'echo "feral {figure}_{tag} = $&{figure}_{tag}"')
            names.append(f"{figure}_{tag}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def disables(bench, points, figures):
    """The Disable of each point; an output that never conducts or never turns off fails."""
    result = []
    for number, (arc, slew) in enumerate(points):
        tag = f"{number}"
        where = f"{bench.cell} {arc.pin} {arc.disable.edge} turning {arc.output} off at slew {slew} ns"
        on = figures[f"on_{tag}"]
        if on < LEAST_ON_AMPERES:
            raise ThreeStateError(f"{where}: the pull-down draws {on:.4g} A before it, not at "
                                  f"least {LEAST_ON_AMPERES:g} A")
        if -figures[f"end_{tag}"] > OFF_SHARE * on:
            raise ThreeStateError(f"{where}: the pull-down still draws {-figures[f'end_{tag}']:.4g}"
                                  f" A at the window's end, of {on:.4g} A on")
        lower, upper = figures[f"lower_{tag}"], figures[f"upper_{tag}"]
        if not upper <= lower:
            raise ThreeStateError(f"{where}: the current reaches {OFF_SHARE:g} of its on value "
                                  f"before {ON_SHARE:g}")
        result.append(Disable(lower - figures[f"middle_{tag}"], lower - upper))
    return result


@dataclass(frozen=True)
class OffState:
    """A stored value and levels of the other inputs that keep a three-state output off."""
    stored: bool
    levels: tuple


def off_states(latch, output):
    """Every stored value and levels of the inputs that held names with the output off."""
    found = []
    others = sorted(latch.held)
    for stored in (False, True):
        for number in range(2 ** len(others)):
            levels = {pin: bool(number >> at & 1) for at, pin in enumerate(others)}
            if latch.floats(output, levels, stored):
                found.append(OffState(stored, tuple(sorted(levels.items()))))
    if not found:
        raise ThreeStateError(f"no state turns the three-state output {output} off")
    return found


def capacitance_deck(bench, latch, output, states, slews):
    """One tran per state and slew: the latch is written and closed, and a source drives the
    output up and down on the slew's ramp. Prints each window's charge from that source (C) and
    the stored value's level at its end (V)."""
    vdd = bench.vdd
    enable, data = latch.enable_pin, latch.data_in
    fast = ramp_ns(tables.SLEWS[0])
    lines = bench.header(f"{bench.cell}: capacitance of {output} at {bench.corner.name}",
                         driven=(output,))
    lines.append(".control")
    names, found = [], []
    net = output.lower()
    for number, (state, slew) in enumerate((state, slew) for state in states for slew in slews):
        timeline = Timeline(bench, {**dict(state.levels), enable: latch.enable_level,
                                    data: state.stored})
        timeline.edge(enable, not latch.enable_level, fast, GAP_NS)
        ramp = ramp_ns(slew)
        first = timeline.time
        second = first + ramp + PASSIVE_NS
        end = second + ramp + PASSIVE_NS
        timeline.time = end
        step = min(ramp / 25, 0.02)
        lines += timeline.alters()
        lines.append(f"alter @vdrive_{net}[pwl] = [ 0 0 {first:.6g}n 0 {first + ramp:.6g}n {vdd} "
                     f"{second:.6g}n {vdd} {second + ramp:.6g}n 0 ]")
        lines.append(f"tran {step:.6g}n {end + OVERRUN_NS:.6g}n 0 {step:.6g}n")
        for edge, (start, stop) in (("rise", (first, second)), ("fall", (second, end))):
            tag = f"{number}_{edge}"
            lines += [f"meas tran charge_{tag} integ i(vdrive_{net}) from={start:.6g}n "
                      f"to={stop:.6g}n",
                      f"meas tran stored_{tag} find v({latch.probe(latch.stored)}) at={stop:.6g}n"]
            for figure in ("charge", "stored"):
                lines.append(f'echo "feral {figure}_{tag} = $&{figure}_{tag}"')
                names.append(f"{figure}_{tag}")
            found.append((tag, state, slew, edge))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, found


@dataclass(frozen=True)
class Charge:
    """The capacitance (F) that one edge of a driven output shows in one off state."""
    state: OffState
    slew: float
    edge: str
    capacitance: float


def charges(bench, latch, output, figures, found):
    """Charge over swing of each window; the stored value must stand at its rail."""
    vdd = bench.vdd
    result = []
    for tag, state, slew, edge in found:
        where = (f"{bench.cell} {output} {edge} at slew {slew} ns with {int(state.stored)} stored "
                 f"and {' '.join(f'{pin}={int(level)}' for pin, level in state.levels)}")
        level = volts(latch.level(latch.stored, state.stored), vdd)
        if abs(figures[f"stored_{tag}"] - level) > SETTLE_SHARE * vdd:
            raise ThreeStateError(f"{where}: {latch.stored} ends at {figures[f'stored_{tag}']:.4g}"
                                  f" V, not {level} V")
        charge = figures[f"charge_{tag}"]
        capacitance = (-charge if edge == "rise" else charge) / vdd
        if capacitance <= 0:
            raise ThreeStateError(f"{where}: the source delivers a charge of the wrong sign")
        result.append(Charge(state, slew, edge, capacitance))
    return result
