# ---------------------------------------------------------------------------
# test_runlog.py  figures read from a bench's run folder
# ---------------------------------------------------------------------------

import pytest

from moorgainstage import runlog


def make_run(root, bench, corner, logs):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)
    return folder


def test_every_figure_of_a_command_bench(tmp_path):
    text = "".join(f"figure{index} = {index}.5\n" for index in range(40))
    make_run(tmp_path, "model_fit", "tt", {"command.log": "fit\n" + text})
    values = runlog.figures(runlog.bench_folder(tmp_path, "model_fit"))
    assert len(values) == 40
    assert values["figure39"] == "39.5"


def test_deck_and_post_logs_are_both_read(tmp_path):
    make_run(tmp_path, "ramp", "tt", {
        "run.log": "isupply             =  -6.8e-04 from=  6e-06 to=  9.2e-06\nlead_ns = 1.158\n",
        "post.log": "gain = 1.999\n",
    })
    values = runlog.figures(runlog.bench_folder(tmp_path, "ramp"))
    assert values == {"lead_ns": "1.158", "gain": "1.999"}


def test_the_last_value_of_a_name_counts(tmp_path):
    make_run(tmp_path, "ramp", "tt", {"run.log": "lead_ns = 1\nlead_ns = 2\n"})
    assert runlog.figures(runlog.bench_folder(tmp_path, "ramp"))["lead_ns"] == "2"


def test_no_run_or_two_runs_fail(tmp_path):
    with pytest.raises(runlog.RunLogError, match="found 0"):
        runlog.bench_folder(tmp_path, "ramp")
    make_run(tmp_path, "ramp", "tt", {"run.log": "a = 1\n"})
    make_run(tmp_path, "ramp", "ss_hot", {"run.log": "a = 1\n"})
    with pytest.raises(runlog.RunLogError, match="found 2"):
        runlog.bench_folder(tmp_path, "ramp")


def test_a_folder_without_logs_or_figures_fails(tmp_path):
    empty = make_run(tmp_path, "ramp", "tt", {})
    with pytest.raises(runlog.RunLogError, match="no bench log"):
        runlog.figures(empty)
    (empty / "run.log").write_text("Error: simulation interrupted\n")
    with pytest.raises(runlog.RunLogError, match="no figures"):
        runlog.figures(empty)
