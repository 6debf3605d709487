"""Edge-by-edge model of the DISTAL master loop: coarse line, master and replica paths, detector.

Times are in ps. Reference edge k enters at t_k. The replica path's edge reaches the
detector at

    r_k = t_k + replica_ps + cal_ps [cal high]

and, in steady state, the master path's edge at

    m_k = t_k + replica_ps + offset_ps + taps_ps[band, n] + fine_ps[f].

Each path is a tap mux followed by a fine line of 20 cells with a thermometer select
(cells 0 to f - 1 heavy). The fine line's own delay at code 0 is fine_base_ps, so an
edge leaves the replica path's mux at t_k + replica_ps - fine_base_ps. The master
holding register takes the driven codes on every rising edge of the master path's
output. A tap change switches the mux from one tap's waveform to the other's, so it
can drop an edge, pass a short one at once, or pass an edge twice. A fine code change
meets edges inside the fine line, and such an edge takes the new code only in the
cells it has not reached.

The master path's output is high for

    H = duty T + high_base_ps + n high_cell_ps[band] + f high_fine_ps

after each rising edge, with f the fine line's code as the edge leaves it. Tap waveforms
are taken to be high for the same time with f = 0. The detector samples the master
output at r_k - detector_offset_ps and reads early (UP, more delay needed) when it is
high, that is when the master edge leads the replica edge by between detector_offset_ps
and H + detector_offset_ps. Within half the aperture of either flip point the decision
is drawn from the loop's generator.

model/fit.py fits every figure from its own block decks and says how.
"""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy

BANDS = 2
TAPS = 64
FINE_CODES = 21
FINE_CELLS = 20
GROUP_CELLS = 8


def wrap(value, period):
    """Value wrapped to [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def early(lead_ps, high_ps, detector_offset_ps=0.0):
    """Detector decision for a master edge leading the replica edge by lead_ps."""
    return detector_offset_ps <= lead_ps < high_ps + detector_offset_ps


# LINE PARAMETERS
@dataclass
class LineParameters:
    taps_ps: numpy.ndarray            # (2, 64), tap n above tap 0 per band
    fine_ps: numpy.ndarray            # (21,), master fine code f above code 0
    cal_ps: float                     # replica fine line all heavy
    offset_ps: float                  # master less replica, tap 0, fine 0, cal low
    replica_ps: float                 # reference edge to the replica edge at the detector
    high_base_ps: float
    high_cell_ps: numpy.ndarray       # (2,)
    detector_offset_ps: float = 0.0
    aperture_ps: float = 0.0
    fine_base_ps: float = 3200.0      # fine line at code 0, mux output to detector
    decision_delay_ps: float = 0.0    # replica edge to the detector output
    high_fine_ps: float = 0.0         # master high time a heavy fine cell adds
    source: str = ""                  # run that made the figures

    def __post_init__(self):
        self.taps_ps = self._array("taps_ps", self.taps_ps, (BANDS, TAPS))
        self.fine_ps = self._array("fine_ps", self.fine_ps, (FINE_CODES,))
        self.high_cell_ps = self._array("high_cell_ps", self.high_cell_ps, (BANDS,))
        for name in ("cal_ps", "offset_ps", "replica_ps", "high_base_ps", "detector_offset_ps", "aperture_ps",
                     "fine_base_ps", "decision_delay_ps", "high_fine_ps"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
            setattr(self, name, float(value))
        if not isinstance(self.source, str):
            raise ValueError(f"source must be text, not {self.source!r}")
        if numpy.any(self.taps_ps[:, 0] != 0):
            raise ValueError("taps_ps[:, 0] must be 0, since tap 0 is ck_in")
        if self.fine_ps[0] != 0:
            raise ValueError("fine_ps[0] must be 0")
        if self.aperture_ps < 0:
            raise ValueError("aperture_ps must not be negative")
        if not 0 < self.fine_base_ps < self.replica_ps:
            raise ValueError("fine_base_ps must lie between 0 and replica_ps")
        if self.decision_delay_ps < 0:
            raise ValueError("decision_delay_ps must not be negative")

    @staticmethod
    def _array(name, value, shape):
        try:
            array = numpy.array(value, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not an array of numbers") from None
        if array.shape != shape:
            raise ValueError(f"{name} has shape {array.shape}, not {shape}")
        if not numpy.all(numpy.isfinite(array)):
            raise ValueError(f"{name} holds a value that is not finite")
        return array

    @classmethod
    def ideal(cls, coarse_ps=72.0, fine_ps=10.0, band_ratio=1.6, high_fraction=0.6, period_ps=2500.0, duty=0.5,
              offset_ps=0.0, replica_ps=3600.0, fine_base_ps=3200.0, cal_steps=FINE_CELLS, detector_offset_ps=0.0,
              aperture_ps=0.0):
        """Even coarse and fine steps. H is high_fraction of period_ps at every code."""
        scale = band_ratio ** numpy.arange(BANDS)
        return cls(taps_ps=numpy.outer(coarse_ps * scale, numpy.arange(TAPS)),
                   fine_ps=fine_ps * numpy.arange(FINE_CODES), cal_ps=cal_steps * fine_ps, offset_ps=offset_ps,
                   replica_ps=replica_ps, high_base_ps=(high_fraction - duty) * period_ps,
                   high_cell_ps=numpy.zeros(BANDS), detector_offset_ps=detector_offset_ps, aperture_ps=aperture_ps,
                   fine_base_ps=fine_base_ps, source="ideal")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path} does not hold an object")
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
        try:
            return cls(**data)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    def to_json(self, path):
        data = {name: value.tolist() if isinstance(value, numpy.ndarray) else value
                for name, value in asdict(self).items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def delay_ps(self, band, coarse, fine, cal=0):
        """Master path edge less replica path edge, unwrapped, in steady state."""
        return float(self.offset_ps + self.taps_ps[band, coarse] + self.fine_ps[fine] - cal * self.cal_ps)

    def high_ps(self, band, coarse, period_ps, duty=0.5, fine=0):
        return float(duty * period_ps + self.high_base_ps + coarse * self.high_cell_ps[band] + fine * self.high_fine_ps)


# FINE LINE
class FineLine:
    """A fine line and the edges inside it.

    Each edge keeps its position in cells at its last code change. Cells 0 to code - 1
    take their heavy branch.
    """

    def __init__(self, base_ps, heavy_ps, code):
        self.light_ps = base_ps / FINE_CELLS
        self.heavy_ps = numpy.asarray(heavy_ps, dtype=float)
        self.code = code
        self.bounds = self._bounds(code)
        self.edges = []                 # [time, position, payload]

    def _bounds(self, code):
        cells = self.light_ps + self.heavy_ps * (numpy.arange(FINE_CELLS) < code)
        return numpy.concatenate(([0.0], numpy.cumsum(cells)))

    def _exit(self, edge):
        time, position, _ = edge
        return time + self.bounds[-1] - numpy.interp(position, numpy.arange(FINE_CELLS + 1), self.bounds)

    def enter(self, time, payload):
        self.edges.append([time, 0.0, payload])

    def next_exit(self):
        if not self.edges:
            return math.inf, None
        exits = [self._exit(edge) for edge in self.edges]
        index = int(numpy.argmin(exits))
        return exits[index], index

    def leave(self, index):
        return self.edges.pop(index)[2]

    def set_code(self, time, code):
        if code == self.code:
            return
        cells = numpy.arange(FINE_CELLS + 1)
        for edge in self.edges:
            reached = numpy.interp(edge[1], cells, self.bounds) + time - edge[0]
            edge[0], edge[1] = time, float(numpy.interp(reached, self.bounds, cells))
        self.code = code
        self.bounds = self._bounds(code)


# CLOSED LOOP
class EdgeLoop:
    """Master and replica paths and the detector, one reference edge at a time."""

    def __init__(self, parameters, period_ps, duty=0.5, seed=1):
        self.parameters = parameters
        self.period_ps = float(period_ps)
        self.duty = duty
        self.random = numpy.random.default_rng(seed)
        p = parameters

        self.mux_ps = p.replica_ps - p.fine_base_ps          # reference edge to the replica mux output
        fine_heavy = numpy.diff(p.fine_ps)
        self.master_line = FineLine(p.fine_base_ps, fine_heavy, 0)
        self.replica_line = FineLine(p.fine_base_ps, numpy.full(FINE_CELLS, p.cal_ps / FINE_CELLS), 0)

        # driven codes, from the latest reference edge on
        self.driven = (0, 0, 0)                              # band, coarse, fine
        self.cal = 0
        self.load = True
        self.reset = False

        # holding register and mux
        self.held_coarse, self.held_fine = 0, 0
        self.mux_time = -math.inf

        self.references = []                                 # (time, band, period, top cell running)
        self.replica_waiting = []                            # replica mux exits not yet in the fine line
        self.master_edges = []                               # (time, high time) at the detector
        self.samples = []                                    # (sample time, decision time)
        self.horizon = -math.inf
        self.decisions = []

    # DRIVEN SIDE
    def set_period(self, period_ps):
        self.period_ps = float(period_ps)

    def reference_edge(self, time_ps, band, coarse, fine, cal, load=True, reset=False, enables=0xFF):
        """Take one reference edge with the codes driven from now on; return the decisions made.

        Decisions are (time_ps, early) for every replica edge resolved up to one period
        ahead, since the driven codes hold at least until the next reference edge.
        coarse may be None when the mux select is empty.
        """
        if time_ps < self.horizon - 1e-6:
            raise ValueError(f"reference edge at {time_ps} ps, before {self.horizon} ps already resolved")
        self.advance(time_ps)

        self.driven = (band, coarse, fine)
        self.load, self.reset = load, reset
        if reset:
            self._capture(time_ps, 0, 0)
        if cal != self.cal:
            self.replica_line.set_code(time_ps, FINE_CELLS if cal else 0)
            self.cal = cal

        top = 0
        while top < TAPS - 1 and (enables >> (top // GROUP_CELLS)) & 1:
            top += 1
        self.references.append((time_ps, band, self.period_ps, top))
        self.replica_waiting.append(time_ps + self.mux_ps)
        self.advance(time_ps + self.period_ps)
        self._prune(time_ps)

        made, self.decisions = self.decisions, []
        return made

    def advance(self, until_ps):
        """Resolve every event before until_ps with the codes driven now."""
        while True:
            mux_time, mux_edge = self._next_mux_edge()
            master_time, master_index = self.master_line.next_exit()
            replica_time, replica_index = self.replica_line.next_exit()
            enter_time = min(self.replica_waiting, default=math.inf)
            sample_time = min((max(sample, decision) for sample, decision in self.samples), default=math.inf)
            time = min(mux_time, master_time, replica_time, enter_time, sample_time)
            if time >= until_ps:
                break

            if time == enter_time:
                self.replica_waiting.remove(enter_time)
                self.replica_line.enter(time, None)
            elif time == replica_time:
                self.replica_line.leave(replica_index)
                self.samples.append((time - self.parameters.detector_offset_ps,
                                     time + self.parameters.decision_delay_ps))
            elif time == master_time:
                high = self.master_line.leave(master_index) + self.master_line.code * self.parameters.high_fine_ps
                self.master_edges.append((time, high))
                if self.reset:
                    self._capture(time, 0, 0)
                elif self.load:
                    self._capture(time, *self.driven[1:])
            elif time == mux_time:
                self.mux_time = time
                self.master_line.enter(time, mux_edge)
            else:
                index = [max(sample, decision) for sample, decision in self.samples].index(sample_time)
                self._decide(*self.samples.pop(index))
        self.horizon = max(self.horizon, until_ps)

    # HOLDING REGISTER AND MUX
    def _tap_time(self, reference, coarse):
        time, band, _, top = reference
        if coarse is None or coarse > top:
            return math.inf
        return time + self.mux_ps + self.parameters.offset_ps + self.parameters.taps_ps[band, coarse]

    def _tap_high(self, reference, coarse):
        _, band, period, _ = reference
        return self.parameters.high_ps(band, coarse, period, self.duty)

    def _tap_is_high(self, coarse, time):
        return any(start <= time < start + self._tap_high(reference, coarse)
                   for reference in self.references
                   for start in [self._tap_time(reference, coarse)])

    def _next_mux_edge(self):
        """First rising edge of the held tap after the last one passed."""
        best, high = math.inf, None
        for reference in self.references:
            time = self._tap_time(reference, self.held_coarse)
            if self.mux_time < time < best:
                best, high = time, self._tap_high(reference, self.held_coarse)
        return best, high

    def _capture(self, time, coarse, fine):
        if coarse != self.held_coarse:
            # The mux passes a rising edge at once if the new tap is high and the old one low.
            old, new = self.held_coarse, coarse
            rising = new is not None and self._tap_is_high(new, time) and not (
                old is not None and self._tap_is_high(old, time))
            self.held_coarse = coarse
            self.mux_time = time
            if rising:
                reference = max((item for item in self.references if self._tap_time(item, new) <= time),
                                key=lambda item: item[0])
                self.master_line.enter(time, self._tap_high(reference, new))
        self.held_fine = fine
        self.master_line.set_code(time, fine)

    # DETECTOR
    def _decide(self, sample_time, decision_time):
        high, margin = False, math.inf
        for start, high_time in self.master_edges:
            high |= start <= sample_time < start + high_time
            margin = min(margin, abs(sample_time - start), abs(sample_time - start - high_time))
        if margin < self.parameters.aperture_ps / 2:
            high = bool(self.random.integers(2))
        self.decisions.append((float(decision_time), int(high)))

    def _prune(self, now):
        span = self.mux_ps + self.parameters.offset_ps + self.parameters.taps_ps.max() + 2 * self.period_ps
        self.references = [item for item in self.references if item[0] > now - span - 4 * self.period_ps]
        self.master_edges = [item for item in self.master_edges if item[0] + item[1] > now - 4 * self.period_ps]

    # STEADY STATE
    def error_ps(self, band, coarse, fine, cal=0):
        """Master edge less the nearest replica edge, wrapped to half a period."""
        return wrap(self.parameters.delay_ps(band, coarse, fine, cal), self.period_ps)
