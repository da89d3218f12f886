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
