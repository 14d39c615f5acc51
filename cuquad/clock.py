"""The project's two-phase clock: phases, windows, edges, gaps and the schedule of periods.

The two phases are `az` (auto-zero: the OTA's outputs and its common-mode detector reset to VCM)
and `int` (integrate). Every period holds one window of each phase, az first. A window runs
from the start of its clock's rising edge to the start of its falling edge (WINDOW, 78 ns);
each edge takes EDGE (1 ns). The rest of the half period, the gap T/2 - WINDOW, is split half
before and half after each window, so a period of T = 1/f_clock reads

    gap/2 | az window | gap/2 + gap/2 | int window | gap/2

f_clock is the table's clock.f_clock (spec/cuquad.toml); WINDOW and EDGE are the
specification's clock of the OTA's bench (section Conditions of the specification, the AZI
integrator bench), the branch's reset window being the same 78 ns. A reference run of the
integrator bench stretches the int window of the step it measures REFERENCE_SCALE times (780 ns)
and leaves every other window and the gaps as they are. This module is the one place these
numbers are held.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Final, Sequence

AZ: Final = "az"
INT: Final = "int"
PHASES: Final = (AZ, INT)

WINDOW: Final = 78e-9  # s, start of the rising edge to the start of the falling edge
EDGE: Final = 1e-9  # s, each clock edge
REFERENCE_SCALE: Final = 10.0  # a reference run's measured int window is this many times longer


class ClockError(ValueError):
    """A clock that cannot be drawn: a window or edge that does not fit the half period."""


@dataclass(frozen=True)
class Window:
    """One phase's window: from the start of its rising edge to the start of its falling edge."""

    phase: str
    start: float
    end: float

    @property
    def length(self) -> float:
        return self.end - self.start


@dataclass(frozen=True)
class Period:
    """Period `index` (0-based) of a schedule: its start and end and its two windows."""

    index: int
    start: float
    az: Window
    int: Window
    end: float

    def window(self, phase: str) -> Window:
        if phase == AZ:
            return self.az
        if phase == INT:
            return self.int
        raise ClockError(f"phase {phase!r} is not one of {PHASES}")


@dataclass(frozen=True)
class Schedule:
    """N consecutive periods from t = 0; `stop` is the end of the last one."""

    periods: tuple[Period, ...]
    edge: float

    @property
    def stop(self) -> float:
        return self.periods[-1].end if self.periods else 0.0

    def __len__(self) -> int:
        return len(self.periods)

    def __getitem__(self, k: int) -> Period:
        return self.periods[k]

    def windows(self, phase: str) -> list[Window]:
        return [p.window(phase) for p in self.periods]

    def clock_pwl(self, phase: str) -> list[tuple[float, float]]:
        """The phase's clock as (time, level) corners, level 0 (low) or 1 (high): low at t = 0,
        a 1-edge rise at each window's start, a 1-edge fall at its end. Scale by the high level
        (VDD) where the clock is drawn."""
        pts = [(0.0, 0.0)]
        for w in self.windows(phase):
            pts += [(w.start, 0.0), (w.start + self.edge, 1.0), (w.end, 1.0), (w.end + self.edge, 0.0)]
        return pts

    def az_hold_pwl(self, levels: Sequence[float]) -> list[tuple[float, float]]:
        """A level per period (`levels[k]` for period k) that rises with the az window's rising
        edge, holds through the gap to the int window and returns to 0 with the int clock's
        rising edge; 0 elsewhere. The integrator bench's input source (added to VCM)."""
        if len(levels) != len(self.periods):
            raise ClockError(f"{len(levels)} levels for {len(self.periods)} periods")
        pts = [(0.0, 0.0)]
        for p, x in zip(self.periods, levels):
            pts += [(p.az.start, 0.0), (p.az.start + self.edge, x),
                    (p.int.start, x), (p.int.start + self.edge, 0.0)]
        return pts


@dataclass(frozen=True)
class Clock:
    """The two-phase clock at f_clock (Hz)."""

    f_clock: float
    window: float = WINDOW
    edge: float = EDGE

    def __post_init__(self) -> None:
        if not self.f_clock > 0:
            raise ClockError(f"f_clock: {self.f_clock!r} must be greater than zero")
        if not 0 < self.edge < self.window:
            raise ClockError(f"edge {self.edge!r} s must be above zero and below the window {self.window!r} s")
        if not self.gap > self.edge:
            raise ClockError(f"the {self.window * 1e9:g} ns window leaves a gap of {self.gap * 1e9:.4g} ns "
                             f"in the half period at {self.f_clock:g} Hz: no room for the {self.edge * 1e9:g} ns "
                             "falling edge")

    @staticmethod
    def of(f_clock: float) -> "Clock":
        return Clock(float(f_clock))

    @property
    def period(self) -> float:
        return 1.0 / self.f_clock

    @property
    def gap(self) -> float:
        """The part of a half period outside its window, split half before and half after."""
        return self.period / 2 - self.window

    def schedule(self, n: int, int_scale: float = 1.0, only: int | None = None) -> Schedule:
        """`n` periods from t = 0. The int window of period `only` is `int_scale` times WINDOW
        long and every other window WINDOW (the integrator bench's reference run for the step
        of period `only`, with int_scale REFERENCE_SCALE); with `only` None every int window
        is `int_scale` times WINDOW long."""
        if n < 1:
            raise ClockError(f"periods: {n} must be 1 or more")
        if not int_scale >= 1.0:
            raise ClockError(f"int_scale: {int_scale!r} must be 1 or more")
        if only is not None and not 0 <= only < n:
            raise ClockError(f"only: period {only} is not one of the {n} periods")
        half = self.gap / 2
        out: list[Period] = []
        t = 0.0
        for k in range(n):
            a0 = t + half
            a1 = a0 + self.window
            i0 = a1 + self.gap
            i1 = i0 + self.window * (int_scale if only is None or k == only else 1.0)
            end = i1 + half
            out.append(Period(k, t, Window(AZ, a0, a1), Window(INT, i0, i1), end))
            t = end
        return Schedule(tuple(out), self.edge)
