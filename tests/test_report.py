import json
from types import SimpleNamespace

import pytest

from brisk_victim.report import ReportError, cell_report, kit_median, mean_errors, side_state_rows, xtalk_report

INVERTER = "sky130_fd_sc_hd__clkinv_8"


# mean errors

def test_mean_errors_by_hand():
    # errors 1, 2, 0 and 3 ps; relative 10 %, 10 %, 0 % and 7.5 %
    mae, mare = mean_errors([10e-12, 20e-12, 40e-12, 40e-12], [11e-12, 18e-12, 40e-12, 43e-12])
    assert mae == pytest.approx(1.5e-12)
    assert mare == pytest.approx(0.06875)


def test_mean_errors_use_the_measured_value_as_reference():
    assert mean_errors([10.0], [20.0]) == pytest.approx((10.0, 1.0))
    assert mean_errors([20.0], [10.0]) == pytest.approx((10.0, 0.5))


def test_negative_measured_values_count_by_magnitude():
    assert mean_errors([-10.0, 10.0], [-12.0, 12.0]) == pytest.approx((2.0, 0.2))


@pytest.mark.parametrize("measured, predicted", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0, 2.0]),
])
def test_mean_errors_refuse_empty_or_unequal(measured, predicted):
    with pytest.raises(ValueError, match="equal, non-empty"):
        mean_errors(measured, predicted)


def test_mean_errors_refuse_zero_measured():
    with pytest.raises(ValueError, match="measured value is zero"):
        mean_errors([10e-12, 0.0], [11e-12, 1e-12])


# cell report

def test_cell_report_rows(tmp_path):
    locations = [(50e-12, 5e-15), (200e-12, 20e-15)]
    unseen = [
        {"transition": 50e-12, "load": 5e-15, "delay": 40e-12, "delay_predicted": 41e-12,
         "slew": 60e-12, "slew_predicted": 57e-12},
        {"transition": 200e-12, "load": 20e-15, "delay": 100e-12, "delay_predicted": 98e-12,
         "slew": 120e-12, "slew_predicted": 120e-12},
    ]
    # the fall tables read 42.5 ps and 63 ps at the first location and 100 ps and 120 ps at the second
    grid = {"index_1": [50e-12, 200e-12], "index_2": [5e-15, 20e-15]}
    tables = {"cell_fall": {**grid, "values": [[42.5e-12, 0.0], [0.0, 100e-12]]},
              "fall_transition": {**grid, "values": [[63e-12, 0.0], [0.0, 120e-12]]},
              "cell_rise": {**grid, "values": [[0.0, 0.0], [0.0, 0.0]]},
              "rise_transition": {**grid, "values": [[0.0, 0.0], [0.0, 0.0]]}}
    track = {"arc": "A->Y negative_unate [-]", "related_pin": "A", "output": "Y", "sense": "negative_unate",
             "output_edge": "fall", "held_out": [list(location) for location in locations], "failed": [],
             "training": 24, "stop": "stop rule", "stop_round": 2,
             "stop_worst": {"figure": "transition", "source": "leave-one-out", "ratio": 0.4712}}
    data = {
        "cell": INVERTER, "timing_runs": 50, "brute_force_runs": 154, "brute_force_runs_kit_grid": 98, "rounds": 3,
        "cpu_seconds": 41.4, "wall_seconds": 12.6, "limits": {"unseen": 2, "edge": 0, "stop_fraction": 0.5},
        "pins": {"A": {"rise_capacitance": 17.99e-15, "fall_capacitance": 17.95e-15, "runs": 1}},
        "tracks": [{**track, "input_edge": "rise", "unseen": unseen},
                   {**track, "input_edge": "fall", "output_edge": "rise", "unseen": [], "held_out": [],
                    "training": 36, "stop": "run limit", "stop_round": 5, "stop_worst": None}],
        "tables": [{"related_pin": "A", "output": "Y", "sense": "negative_unate", "tables": tables}],
    }
    path = tmp_path / "results" / "sky130hd" / "tt" / f"{INVERTER}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    kit = SimpleNamespace(name="sky130hd", cells=(INVERTER,))
    text = cell_report(kit, "tt", tmp_path, "abc1234").splitlines()
    assert text[0] == "# sky130hd tt"
    assert f"| {INVERTER} | 50 | 154 | 0.32 | 98 | 1 | 3 | 41 | 13 |" in text
    # delay errors 1 and 2 ps (2.5 % and 2 %), slew 3 and 0 ps (5 % and 0 %); worst is 3 ps over its 3 ps bound
    assert f"| {INVERTER} | A->Y negative_unate [-] | rise | 2 | 1.50 | 2.25 | 1.50 | 2.50 | 1.00 |" in text
    assert f"| {INVERTER} | A->Y negative_unate [-] | fall | 0 | | | | | |" in text
    # the cell_fall table is 2.5 ps over 40 ps (its 2 ps floor) and fall_transition 3 ps over 60 ps (3 ps)
    assert (f"| {INVERTER} | A->Y negative_unate | 1.25 | A->Y negative_unate cell_fall input rise at 0.05 ns, "
            f"0.005 pF |") in text
    assert f"| {INVERTER} | A | 17.99 | 17.95 |" in text
    assert "below 0.5 of their bounds" in "\n".join(text)
    assert f"| {INVERTER} | A->Y negative_unate [-] | rise | 24 | stop rule | 2 | 0.47 | leave-one-out transition |" \
        in text
    assert f"| {INVERTER} | A->Y negative_unate [-] | fall | 36 | run limit | 5 |  |  |" in text


def test_cell_report_needs_every_result(tmp_path):
    kit = SimpleNamespace(name="sky130hd", cells=(INVERTER,))
    with pytest.raises(FileNotFoundError):
        cell_report(kit, "tt", tmp_path, "abc1234")


def xtalk_results(cell, model_error):
    keys = {kind: f"xtalk:sky130hd/tt/{cell}/{kind}" for kind in ("delta_delay", "glitch_peak", "glitch_width")}
    row = {"kind": "delta_delay", "key": keys["delta_delay"], "stream": 0, "coupling": 1e-15, "second": 0.0,
           "simulated": 4e-12, "model": 4e-12 + model_error, "table": 4e-12, "model_ratio": model_error / 2e-12,
           "table_ratio": 0.0}
    glitch = [dict(row, kind=kind, key=keys[kind], stream=1, simulated=0.1, model=0.1, table=0.1, model_ratio=0.0)
              for kind in ("glitch_peak", "glitch_width")]
    left = dict(row, key=keys["delta_delay"] + "/left", stream=2, model_ratio=3.0)
    found = [{"coupling": 1e-15, "low": 0.5e-10, "high": 0.51e-10, "before": 0.9e-10, "after": 0.0,
              "crossings": [1, 1]},
             {"coupling": 6e-15, "low": 1.0e-10, "high": 1.02e-10, "before": 1.9e-10, "after": 0.0,
              "crossings": [3, 1]}]
    verdicts = {key: {"kind": kind, "listed": False} for kind, key in keys.items()}
    verdicts[left["key"]] = {"kind": "delta_delay", "listed": True}
    return {"cell": cell, "runs": 100, "anchor_runs": 8, "window_runs": 2, "scan_runs": 20, "brute_force_runs": 400,
            "cpu_seconds": 50.0, "rounds": 3, "cores": 8, "verdicts": verdicts,
            "tracks": [{"label": "delta track", "kind": "delta", "stream": 0, "stop": "stop rule", "crossings": 3,
                        "cliffs": [], "unseen": [row]},
                       {"label": "left track", "kind": "delta", "stream": 2, "stop": "run limit", "crossings": 0,
                        "cliffs": found, "nose": {"state": "inside", "coupling": 6e-15, "skew": 1e-10, "free": 4e-15},
                        "functional": {"coupling": 7e-15}, "crossing_check": {"after more than once": 2},
                        "unseen": [left]},
                       {"label": "glitch track", "kind": "glitch", "stream": 1, "stop": "run limit", "crossings": 0,
                        "cliffs": [], "unseen": glitch}]}


def test_xtalk_report_counts_and_errors(sky130, tmp_path):
    folder = tmp_path / "xtalk" / "sky130hd" / "tt"
    folder.mkdir(parents=True)
    victims = sky130.crosstalk["victims"][:2]
    kit = SimpleNamespace(name=sky130.name, crosstalk={**sky130.crosstalk, "victims": victims})
    for cell, error in zip(victims, (1e-12, 0.5e-12)):
        (folder / f"{cell}.json").write_text(json.dumps(xtalk_results(cell, error)))
    sweep = tmp_path / "sweep" / "sky130hd" / "tt"
    sweep.mkdir(parents=True)
    (sweep / f"{victims[0]}-xtalk.json").write_text(json.dumps({"runs": 900, "cpu_seconds": 120.0}))
    text = xtalk_report(kit, "tt", tmp_path, "abc1234")
    assert f"| {victims[0]} | 100 | 8, 2, 20 | 400 | 900 | 50 | 120 | 8 | 3 |" in text
    assert f"| {victims[1]} | 100 | 8, 2, 20 | 400 | not run | 50 | not run | 8 | 3 |" in text
    assert f"| {victims[0]} | delta | 2 | 1 | 1 | 0 | 3 | 1 |" in text
    assert (f"| {victims[0]} | left track | 2 | 100.0 to 102.0 | 190.0 | 2.00 | 6 fF, 100.0 ps | 7 | 2 |"
            in text)
    # one held-out point 1 ps off in the written table: MAE 1 ps and half the 2 ps bound; the left-out table's
    # error of 3 times its bound is not among them
    assert (f"| {victims[0]} | delta_delay | 1 | 1 | 1 | 1.000 ps | 0.000 ps | 0.50 | 0.00 | delta track |"
            in text)
    assert "abc1234" in text


def test_xtalk_report_needs_every_victim(sky130, tmp_path):
    with pytest.raises(FileNotFoundError):
        xtalk_report(sky130, "tt", tmp_path, "abc1234")


# side states

def state_row(side, delay, slew):
    return {"arc": f"B1->Y negative_unate [{side}]", "related_pin": "B1", "output": "Y", "sense": "negative_unate",
            "side": [pair.split("=") for pair in side.split()], "input_edge": "rise",
            "index_1": [10e-12, 100e-12, 1000e-12], "index_2": [1e-15, 10e-15],
            "delay": delay, "slew": slew}


@pytest.mark.parametrize("order", [1, -1])
def test_side_states_measure_each_against_the_slowest_in_either_order(order):
    # the faster state is 20 % below the slower at the last point, 10 % at the middle row
    slow = state_row("A1=0 A2=0", [[10e-12, 20e-12], [40e-12, 50e-12], [100e-12, 200e-12]],
                     [[5e-12, 6e-12], [7e-12, 8e-12], [9e-12, 10e-12]])
    fast = state_row("A1=1 A2=0", [[10e-12, 20e-12], [36e-12, 50e-12], [100e-12, 160e-12]],
                     [[4e-12, 5e-12], [6e-12, 7e-12], [8e-12, 9e-12]])
    single = {**state_row("A2=1 B1=0", [[1e-12] * 2] * 3, [[1e-12] * 2] * 3), "related_pin": "A1"}
    rows = side_state_rows({"cell": "sky130_fd_sc_hd__a21oi_1", "per_state": [slow, fast][::order] + [single]})
    assert len(rows) == 2
    assert ("| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | rise | A1=0 A2=0 | 40.00 | 7.00 | 0.1 ns, "
            "0.001 pF | 0.0 |") in rows
    assert ("| sky130_fd_sc_hd__a21oi_1 | B1->Y negative_unate | rise | A1=1 A2=0 | 36.00 | 6.00 | 0.1 ns, "
            "0.001 pF | 20.0 |") in rows


# kit median

def signoff_folder(tmp_path, value=10.0, rows=None, figures=None):
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    report = {"name": "sky130hd-sample", "verdict": "PASS",
              "figures": figures if figures is not None else {
                  "kit_median_error_tt_plain_pct": {"value": value, "recorded": False, "scale": None},
                  "spec.delta_delay_clkinv_8": 0.5}}
    (folder / "report.json").write_text(json.dumps(report))
    # errors 10 % and 30 % on clkinv_8, 5 %, 10 % and 20 % on a21oi_1: median 10 % over five entries
    rows = rows if rows is not None else [
        f"{INVERTER},A-Y,combinational,cell_fall,0 0,110,100",
        f"{INVERTER},A-Y,combinational,cell_rise,0 0,70,100",
        "sky130_fd_sc_hd__a21oi_1,A1-Y,combinational,cell_fall,0 0,19,20",
        "sky130_fd_sc_hd__a21oi_1,A1-Y,combinational,cell_fall,0 1,22,20",
        "sky130_fd_sc_hd__a21oi_1,A1-Y,combinational,cell_fall,0 2,48,40",
    ]
    (folder / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "\n".join(rows) + "\n")
    return folder


def test_kit_median_per_cell_by_hand(tmp_path):
    median = kit_median(signoff_folder(tmp_path), "tt")
    assert median["value"] == 10.0 and median["entries"] == 5
    assert median["cells"][INVERTER] == pytest.approx((20.0, 2))
    assert median["cells"]["sky130_fd_sc_hd__a21oi_1"] == pytest.approx((10.0, 3))


def test_kit_median_must_agree_with_signoff(tmp_path):
    with pytest.raises(ReportError, match="against signoff's 10.0200"):
        kit_median(signoff_folder(tmp_path, value=10.02), "tt")


def test_kit_median_just_inside_the_rounding_of_the_table(tmp_path):
    assert kit_median(signoff_folder(tmp_path, value=10.009), "tt")["value"] == 10.009


@pytest.mark.parametrize("figures, match", [
    ({}, "0 kit median figures"),
    ({"kit_median_error_ss_plain_pct": 3.0}, "0 kit median figures"),
    ({"kit_median_error_tt_plain_pct": 3.0, "kit_median_error_tt_extracted_pct": 3.0}, "2 kit median figures"),
])
def test_kit_median_needs_one_figure_of_its_corner(tmp_path, figures, match):
    with pytest.raises(ReportError, match=match):
        kit_median(signoff_folder(tmp_path, figures=figures), "tt")


@pytest.mark.parametrize("rows, match", [
    ([f"{INVERTER},A-Y,combinational,cell_fall,0 0,abc,100"], "no own_ps and kit_ps numbers"),
    ([f"{INVERTER},A-Y,combinational,cell_fall,0 0,110"], "no own_ps and kit_ps numbers"),
    ([f"{INVERTER},A-Y,combinational,cell_fall,0 0,110,0"], "gives no relative error"),
    ([], "no entries"),
])
def test_kit_median_refuses_a_garbled_table(tmp_path, rows, match):
    with pytest.raises(ReportError, match=match):
        kit_median(signoff_folder(tmp_path, rows=rows), "tt")


def test_kit_median_needs_its_files(tmp_path):
    with pytest.raises(ReportError, match="no signoff report"):
        kit_median(tmp_path, "tt")
    folder = signoff_folder(tmp_path)
    (folder / "models" / "reference.tt.csv").unlink()
    with pytest.raises(ReportError, match="no reference table"):
        kit_median(folder, "tt")


@pytest.mark.parametrize("ratios", [(0.4, 0.9), (0.9, 0.4)])
def test_xtalk_report_node_errors(sky130, tmp_path, ratios):
    folder = tmp_path / "xtalk" / "sky130hd" / "tt"
    folder.mkdir(parents=True)
    cell = sky130.crosstalk["victims"][0]
    kit = SimpleNamespace(name=sky130.name, crosstalk={**sky130.crosstalk, "victims": [cell]})
    data = xtalk_results(cell, 1e-12)
    delta, left, _ = data["tracks"]
    delta["nodes"] = [dict(delta["unseen"][0], place="node", table_ratio=ratio) for ratio in ratios]
    delta["node_runs"], delta["node_refined"] = 3, 1
    # a node of the left-out table is far beyond its bound and not among the written tables' figures
    left["nodes"] = [dict(left["unseen"][0], place="node", table_ratio=5.0)]
    left["node_runs"], left["node_refined"] = 2, 1
    (folder / f"{cell}.json").write_text(json.dumps(data))
    text = xtalk_report(kit, "tt", tmp_path, "abc1234")
    assert f"| {cell} | delta_delay | 1 | 5 | 2 | 2 | 0.90 | delta track |" in text
    assert f"| {cell} | glitch_peak | 1 | 0 | 0 | 0 | | not judged |" in text
