import math
from dataclasses import dataclass, field

from .liberty import delay_bound, interpolate

FIGURES = ("delay", "slew")


@dataclass
class Verdict:
    """Every judged error of one timing group and what kept any held-out point from being judged."""
    records: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    def consider(self, record):
        self.records.append(record)

    @property
    def worst(self):
        return max(self.records, key=lambda record: record["ratio"]) if self.records else None

    @property
    def passed(self):
        return not self.problems and self.worst is not None and self.worst["ratio"] <= 1


def group_of(track):
    return track["related_pin"], track["output"], track["sense"]


def table_kinds(output_edge):
    return {"delay": f"cell_{output_edge}", "slew": f"{output_edge}_transition"}


def same_location(first, second):
    return all(math.isclose(a, b, rel_tol=1e-12, abs_tol=0.0) for a, b in zip(first, second))


def record(source, figure, predicted, measured, arc, input_edge, transition, load):
    error = abs(predicted - measured)
    return {"source": source, "figure": figure, "error": error, "value": measured,
            "ratio": float(error / delay_bound(measured)), "arc": arc, "input_edge": input_edge,
            "transition": transition, "load": load}


def judge(data):
    """Verdicts per timing group (related pin, output, sense) from one cell's results.

    Each side state's model is judged against that state's own run, and the written table, read bilinearly on
    its grid, against the largest run value of each figure over the states at every held-out location.
    """
    limit = data["limits"]["unseen"] + 2 * data["limits"]["edge"]
    written = {(group["related_pin"], group["output"], group["sense"]): group["tables"] for group in data["tables"]}
    verdicts, sets = {}, {}
    for track in data["tracks"]:
        group = group_of(track)
        verdict = verdicts.setdefault(group, Verdict())
        sets.setdefault((group, track["input_edge"]), []).append(track)
        for row in track["unseen"]:
            for figure in FIGURES:
                verdict.consider(record("model", figure, row[f"{figure}_predicted"], row[figure], track["arc"],
                                        track["input_edge"], row["transition"], row["load"]))

    for (group, input_edge), members in sorted(sets.items()):
        verdict = verdicts[group]
        label = f"{group[0]}->{group[1]} {group[2]}"
        locations = [tuple(location) for location in members[0]["held_out"]]
        if any([tuple(location) for location in member["held_out"]] != locations for member in members):
            verdict.problems.append(f"input {input_edge}: side states were held out at different locations")
            continue
        if len(locations) < limit:
            verdict.problems.append(f"input {input_edge}: {len(locations)} held-out locations, below the limit "
                                    f"of {limit}")
        tables = written.get(group)
        if tables is None:
            verdict.problems.append("no written tables")
            continue
        kinds = table_kinds(members[0]["output_edge"])
        for transition, load in locations:
            where = f"at {transition * 1e9:.4g} ns, {load * 1e12:.4g} pF"
            rows = []
            for member in members:
                found = [row for row in member["unseen"] if same_location((row["transition"], row["load"]),
                                                                          (transition, load))]
                failed = [entry for entry in member["failed"] if entry["kind"] == "unseen"
                          and same_location((entry["transition"], entry["load"]), (transition, load))]
                if failed:
                    verdict.problems.append(f"held-out run failed on {member['arc']} input {input_edge} {where}")
                elif len(found) != 1:
                    verdict.problems.append(f"{len(found)} held-out runs on {member['arc']} input {input_edge} "
                                            f"{where}, expected one")
                else:
                    rows.append(found[0])
            if len(rows) != len(members):
                continue
            for figure, kind in kinds.items():
                table = tables[kind]
                value = float(interpolate(table["index_1"], table["index_2"], table["values"], transition, load))
                measured = max(row[figure] for row in rows)
                verdict.consider(record("table", figure, value, measured, f"{label} {kind}", input_edge,
                                        transition, load))
    for verdict in verdicts.values():
        if verdict.worst is None and not verdict.problems:
            verdict.problems.append("no held-out point settled")
    return verdicts


def describe(worst):
    return (f"{worst['source']} {worst['figure']} error {worst['error'] * 1e12:.2f} ps "
            f"({100 * worst['error'] / max(abs(worst['value']), 1e-30):.1f} %) on {worst['arc']} input "
            f"{worst['input_edge']} at {worst['transition'] * 1e9:.4g} ns, {worst['load'] * 1e12:.4g} pF")
