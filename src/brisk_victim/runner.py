import math
import subprocess
from collections import deque
from concurrent import futures
from dataclasses import dataclass
from pathlib import Path

from .decks import MAX_DOUBLINGS, DeckError, batch_text, pin_deck, read_pin, read_stage, split_points, stage_deck
from .stage import StageResult
from .waveform import MEASURE_LINE, MeasureError, ramp_times

# crash guard only: a run that reaches it is killed and counts as a crash, never as a result
WALL_LIMIT = 600
MAX_BATCH = 64
LOG_LINES = 40


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    returncode: int | None
    stdout: str
    stderr: str


@dataclass(frozen=True)
class PinCapacitance:
    rise_capacitance: float
    fall_capacitance: float
    runs: int


@dataclass
class Settled:
    value: object = None
    text: str = ""
    log: str = ""
    runs: int = 0

    @property
    def ok(self):
        return self.value is not None


def run_ngspice(command, folder, deck_text, spiceinit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(deck_text)
    try:
        completed = subprocess.run([*command, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                   errors="replace", stdin=subprocess.DEVNULL, timeout=WALL_LIMIT)
    except subprocess.TimeoutExpired as expired:
        return Outcome(None, decoded(expired.stdout), decoded(expired.stderr) + f"\nkilled after {WALL_LIMIT} s")
    except OSError as error:
        raise SimulationError(f"{command[0]}: {error}") from None
    return Outcome(completed.returncode, completed.stdout, completed.stderr)


def decoded(data):
    if data is None:
        return ""
    return data.decode(errors="replace") if isinstance(data, bytes) else data


def tail(text, count=LOG_LINES):
    return "\n".join(text.splitlines()[-count:])


def measure_lines(text, names):
    wanted = {name.lower() for name in names}
    return "".join(line.strip() + "\n" for line in text.splitlines()
                   if (match := MEASURE_LINE.match(line)) and match.group(1).lower() in wanted)


def spiceinit_text(kit):
    return "".join(line + "\n" for line in kit.spiceinit)


def schedule(count, render, read, *, spiceinit, run_root, jobs, executor, command):
    """Run points 0..count-1 in batches; render(index, stretch) -> Deck, read(deck, text) -> value."""
    if jobs < 1:
        raise ValueError(f"jobs {jobs} is below 1")
    run_root = Path(run_root)
    settled = [Settled() for _ in range(count)]
    done = [False] * count

    # group by template
    groups = {}
    for index in range(count):
        deck = render(index, 0)
        groups.setdefault(deck.structure, []).append((index, deck))
    size = min(MAX_BATCH, max(1, math.ceil(count / jobs)))
    pending = deque(group[start:start + size] for group in groups.values() for start in range(0, len(group), size))

    def finish(index, log):
        settled[index].log = log
        done[index] = True

    def collect(entries, outcome):
        sections = split_points(outcome.stdout)
        for position, (index, deck) in enumerate(entries):
            settled[index].runs += 1
            if position not in sections:
                if len(entries) > 1:
                    pending.append([(index, deck)])
                else:
                    finish(index, f"ngspice exit {outcome.returncode} before the point finished\n"
                                  f"{tail(outcome.stdout)}\n{tail(outcome.stderr)}")
                continue
            text = sections[position]
            try:
                settled[index].value = read(deck, text)
            except MeasureError as error:
                if deck.stretch < MAX_DOUBLINGS:
                    pending.append([(index, render(index, deck.stretch + 1))])
                else:
                    finish(index, f"{error}\n{text}\n{tail(outcome.stderr)}")
                continue
            settled[index].text = text
            done[index] = True

    owned = executor is None
    executor = executor or futures.ThreadPoolExecutor(max_workers=jobs)
    free = list(range(jobs))
    running = {}
    try:
        while pending or running:
            while pending and free:
                entries = pending.popleft()
                slot = free.pop(0)
                future = executor.submit(run_ngspice, tuple(command), run_root / f"worker-{slot}",
                                         batch_text([deck for _, deck in entries]), spiceinit)
                running[future] = (entries, slot)
            finished, _ = futures.wait(running, return_when=futures.FIRST_COMPLETED)
            for future in finished:
                entries, slot = running.pop(future)
                free.append(slot)
                free.sort()
                collect(entries, future.result())
    finally:
        for future in running:
            future.cancel()
        if owned:
            executor.shutdown(wait=True)
    if not all(done):
        raise SimulationError(f"{done.count(False)} points left unsettled")
    return settled


def cell_file(prepared, cell):
    if isinstance(prepared, (str, Path)):
        return Path(prepared)
    if cell not in prepared:
        raise DeckError(f"no prepared netlist for {cell}")
    return Path(prepared[cell])


def cached(cache, decks, spiceinit, read):
    """Keys and stored values of every deck (None for a miss); an entry that does not read is discarded."""
    keys = [None] * len(decks)
    values = [None] * len(decks)
    if cache is None:
        return keys, values
    for index, deck in enumerate(decks):
        keys[index] = cache.key(deck.keyed, spiceinit)
        stored = cache.load(keys[index])
        if stored is None:
            continue
        try:
            values[index] = read(deck, stored)
        except MeasureError:
            cache.path(keys[index]).unlink(missing_ok=True)
    return keys, values


def simulate_stages(kit, corner_name, points, prepared, *, cache, run_root, jobs, executor=None,
                    command=("ngspice",)):
    outcomes = simulate_points(kit, corner_name, points, [cell_file(prepared, point.arc.cell) for point in points],
                               stage_deck, read_stage, cache=cache, run_root=run_root, jobs=jobs, executor=executor,
                               command=command)
    return [StageResult(point, value, "ok" if value is not None else "failed", log=log, runs=runs)
            for point, (value, log, runs) in zip(points, outcomes)]


def simulate_points(kit, corner_name, points, files, render, read, *, cache, run_root, jobs, executor=None,
                    command=("ngspice",)):
    """(value, log, runs) of every point: value None for a failed point; render(kit, corner, point, file, stretch)."""
    spiceinit = spiceinit_text(kit)
    decks = [render(kit, corner_name, point, path) for point, path in zip(points, files)]
    keys, values = cached(cache, decks, spiceinit, read)
    misses = [index for index, value in enumerate(values) if value is None]

    def rerender(position, stretch):
        index = misses[position]
        return decks[index] if stretch == 0 else render(kit, corner_name, points[index], files[index], stretch)

    settled = schedule(len(misses), rerender, read, spiceinit=spiceinit, run_root=run_root, jobs=jobs,
                       executor=executor, command=command)
    results = [(value, "", 0) if value is not None else None for value in values]
    for position, index in enumerate(misses):
        outcome = settled[position]
        if outcome.ok:
            if cache is not None:
                cache.store(keys[index], measure_lines(outcome.text, decks[index].names), decks[index].names)
            results[index] = (outcome.value, "", outcome.runs)
        else:
            results[index] = (None, outcome.log, outcome.runs)
    return results


def simulate_pin_capacitance(kit, corner_name, cell, pin, side_state, transition, prepared, cache, run_root, *,
                             thresholds, command=("ngspice",)):
    spiceinit = spiceinit_text(kit)
    path = cell_file(prepared, cell)
    input_times = ramp_times(transition, *thresholds)
    deck = pin_deck(kit, corner_name, cell, pin, tuple(side_state), input_times, path)
    keys, values = cached(cache, [deck], spiceinit, read_pin)
    if values[0] is not None:
        return PinCapacitance(*values[0], runs=0)

    def render(position, stretch):
        return deck if stretch == 0 else pin_deck(kit, corner_name, cell, pin, tuple(side_state), input_times,
                                                  path, stretch)

    outcome = schedule(1, render, read_pin, spiceinit=spiceinit, run_root=run_root, jobs=1, executor=None,
                       command=command)[0]
    if not outcome.ok:
        raise SimulationError(f"{cell} pin {pin}: capacitance not measured\n{outcome.log}")
    if cache is not None:
        cache.store(keys[0], measure_lines(outcome.text, deck.names), deck.names)
    return PinCapacitance(*outcome.value, runs=outcome.runs)
