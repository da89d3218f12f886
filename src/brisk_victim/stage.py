from dataclasses import dataclass

LEVELS = (0.05, 0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 0.95)
MIDDLE = LEVELS.index(0.50)


@dataclass(frozen=True)
class Arc:
    cell: str
    related_pin: str
    output: str
    sense: str
    side: tuple[tuple[str, int], ...]

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def label(self):
        state = " ".join(f"{pin}={value}" for pin, value in self.side) or "-"
        return f"{self.related_pin}->{self.output} {self.sense} [{state}]"


@dataclass(frozen=True)
class StagePoint:
    """One driver cell switching on one arc into a lone load capacitor.

    input_times are the 11 times at LEVELS of the input swing, measured from the input's 5 % point, so the first
    is zero. resistance is the driver's resistance estimate in ohms, used only for the stop time and step.
    """
    kit: str
    corner: str
    arc: Arc
    input_edge: str
    input_times: tuple[float, ...]
    load: float
    resistance: float

    def __post_init__(self):
        first = self.input_times[0] if len(self.input_times) else None
        if first != 0.0:
            raise ValueError(f"input times start at {first} s; a stage input must start at its own 5 % point, so "
                             f"shift it with waveform.from_origin and add the offset to the path")

    @property
    def output_edge(self):
        return self.arc.output_edge(self.input_edge)


@dataclass(frozen=True)
class StageResult:
    point: StagePoint
    output_times: tuple[float, ...] | None
    status: str
    log: str = ""
    runs: int = 1

    @property
    def ok(self):
        return self.status == "ok"


DIRECTIONS = ("opposite", "same")


@dataclass(frozen=True)
class CoupledPoint:
    """A victim stage on a pi net coupled to an aggressor ramp, beside an identical victim with a quiet aggressor.

    input_times and aggressor_times are the 11 level times of each ramp from its own 5 % point. skew is the
    aggressor's 50 % point less the victim input's 50 % point. cell_inputs lists the cell's input pins, which the
    receivers (copies of the victim cell) tie to ground except for receiver_pin. quiet_edge, where given, holds the
    quiet victim's 5 and 95 % points from the input's 5 % point, read from the track's anchor runs.
    """
    kit: str
    corner: str
    arc: Arc
    input_edge: str
    input_times: tuple[float, ...]
    net: object
    cell_inputs: tuple[str, ...]
    receiver_pin: str
    receiver_capacitance: float
    coupling: float
    aggressor_times: tuple[float, ...]
    skew: float
    direction: str
    resistance: float
    quiet_edge: tuple[float, float] | None = None

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise ValueError(f"aggressor direction {self.direction!r} is neither opposite nor same")
        for name in ("input_times", "aggressor_times"):
            first = getattr(self, name)[0] if len(getattr(self, name)) else None
            if first != 0.0:
                raise ValueError(f"{name} start at {first} s, not at their own 5 % point")

    @property
    def output_edge(self):
        return self.arc.output_edge(self.input_edge)

    @property
    def aggressor_edge(self):
        if self.direction == "same":
            return self.output_edge
        return "fall" if self.output_edge == "rise" else "rise"


@dataclass(frozen=True)
class GlitchPoint:
    """A victim held quiet by every input, on a pi net coupled to an aggressor ramp of the quiet level's polarity.

    state holds every input pin; quiet is the switch-level Quiet of the output under it.
    """
    kit: str
    corner: str
    cell: str
    output: str
    state: tuple[tuple[str, int], ...]
    quiet: object
    net: object
    cell_inputs: tuple[str, ...]
    receiver_pin: str
    receiver_capacitance: float
    coupling: float
    aggressor_times: tuple[float, ...]
    resistance: float

    def __post_init__(self):
        if self.aggressor_times[0] != 0.0:
            raise ValueError(f"aggressor times start at {self.aggressor_times[0]} s, not at their 5 % point")
        if {pin for pin, _ in self.state} != set(self.cell_inputs):
            raise ValueError(f"{self.cell}: a glitch state holds every input ({', '.join(self.cell_inputs)})")
