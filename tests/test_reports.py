import re
from pathlib import Path

import numpy as np
import pytest

from geoladder import crossings, results
from geoladder.records import readings, report, settings
from geoladder.records.runs import Result, Task
from geoladder.trim import CODES

CASES = Path(__file__).resolve().parent / "cases"

# A replacement field that a format string without its f prefix leaves behind, such as {run} or
# {wall / 60:.1f}
FIELD = re.compile(r"\{[A-Za-z_][^{}\n]*\}")


def unformatted(text):
    return FIELD.findall(text)


def test_the_check_finds_a_left_field():
    assert unformatted("made by {run}, in {wall / 60:.1f} minutes") == ["{run}", "{wall / 60:.1f}"]
    assert unformatted("made by make records, in 12.5 minutes") == []


def records_results():
    """At least one result of every kind the report shows, and a failed run."""
    found = [Result(Task("thd", "trim", ("typical",), Path("t"), {"set": "typical"}), {"code": 16}),
             Result(Task("thd", "thd", ("typical", 200, 200), Path("a"), {"code": 16}), {"thd_dbc": -50.5}),
             Result(Task("thd", "thd", ("typical", 400, 200), Path("b"), {"code": 16}), error="timestep too small")]
    reading = {"input_uvrms": 110.0, "input_density_uvrms": 100.0, "output_uvrms": 55.0,
               "input_spots_nv": [900, 300, 200], "output_spots_nv": [450, 150, 100]}
    found += [Result(Task("noise", "noise", (code,), Path("n")), reading) for code in settings.NOISE_CODES]
    cutoffs = list(np.linspace(0.75e6, 1.3e6, CODES))
    for corner in settings.SWEEP_CORNERS:
        for temp in settings.SWEEP_TEMPS:
            for vdd in settings.SWEEP_SUPPLIES:
                found.append(Result(Task("cutoff", "sweep", (corner, temp, vdd), Path("c")),
                                    {"cutoffs_hz": cutoffs, "ripples_db": [0.56] * CODES}))
        found.append(Result(Task("model", "model_cutoff", (corner,), Path("m")),
                            {"cutoffs_hz": [value * 1.003 for value in cutoffs], "ripples_db": [0.57] * CODES}))
    found.append(Result(Task("model", "model_thd", ("typical",), Path("m")), {"code": 16, "thd_dbc": {(200, 200): -52.0}}))
    found.append(Result(Task("model", "model_noise", ("typical",), Path("m")), {"input_density_uvrms": [100.0] * CODES}))
    figures = {"code": 28, "trim_cutoff_mhz": 0.99, "f3db_mhz": 0.96, "ripple_db": 0.58, "attenuation_3mhz_db": 35.6,
               "trim_measurements": 6, "trim_bound_hit": 0}
    for seed in (1, 2, 3):
        found.append(Result(Task("mismatch", "sample", (seed,), Path("s"), {"seed": seed}),
                            readings.sample_figures(figures), cpu_seconds=60))
    return found


def test_records_report_leaves_no_field():
    text = report.report(records_results(), settings.RECORDS, 3, 3, 600.0, 7200.0,
                         "``make records`` at commit abc1234")
    assert "made by ``make records`` at commit abc1234, in 10.0 minutes" in text
    assert unformatted(text) == []


def test_records_report_of_failed_runs_leaves_no_field():
    failed = [Result(task.task, error="ngspice failed") for task in records_results()]
    text = report.report(failed, settings.RECORDS, 3, 3, 60.0, 60.0, "``make records`` at commit abc1234")
    assert unformatted(text) == []


def test_crossings_report_leaves_no_field():
    rows = [("block", crossings.BENCHES[0].block, crossings.CROSSINGS[0].name, {"settle_us": 20.0}, []),
            ("filter", "channel_filter (trim, then held)", crossings.CROSSINGS[1].name, None, ["run failed: no"]),
            ("thd", "channel_filter THD (trim, then held)", crossings.THD_CROSSINGS[0].name,
             {"thd_dbc": -39.5, "code": 8}, crossings.judge({"thd_dbc": -39.5}, crossings.THD_LIMITS))]
    text = crossings.report(rows, 90.0, 4)
    assert "3 runs, 2 with a miss" in text
    assert "thd_dbc -39.5, code 8" in text
    assert unformatted(text) == []


def test_results_tables_leave_no_field():
    rows = results.read_table(CASES / "results_table.md")
    for text in (results.rst(rows, "the run of abc1234"), results.markdown(rows, "the run of abc1234")):
        assert unformatted(text) == []


@pytest.mark.parametrize("ngspice, density", [(140.0, 160.0), (160.0, 140.0)])
def test_noise_record_judges_the_larger_total_in_either_order(ngspice, density):
    reading = {"input_uvrms": ngspice, "input_density_uvrms": density, "output_uvrms": 55.0,
               "input_spots_nv": [900, 300, 200], "output_spots_nv": [450, 150, 100]}
    results_ = [Result(Task("noise", "noise", (code,), Path("n")), reading) for code in settings.NOISE_CODES]
    text = report.noise_section(results_, "plots")
    assert f"above {settings.NOISE_LIMIT_UVRMS:g} uVrms" in text
    assert "met" not in text.split("list-table")[1]


def test_crossings_judge_thd_against_the_specification():
    assert crossings.THD_LIMITS == {"thd_dbc": (None, -40)}
    assert crossings.judge({"thd_dbc": -41.0}, crossings.THD_LIMITS) == []
    assert crossings.judge({"thd_dbc": -39.5}, crossings.THD_LIMITS) == ["thd_dbc -39.5"]
    assert crossings.judge({}, crossings.THD_LIMITS) == ["thd_dbc not printed"]
