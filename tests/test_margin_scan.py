import pytest

import margin_scan
from margin_scan import ScanError

LOG = """boost part of something
bits_checked = 128
bit_errors = 0
eye_height_mv = 140.346
eye_width_ui = 0.827146
latency_ns = 0.97227
handoff_setup_ps = 22.4015
handoff_hold_ps = 27.5121
sp_sn_skew_ps = -1.57368
toggle_gap_ps = 20.6113
boost_on_min_ps = 62.8168
boost_on_max_ps = 83.6372
pad_transition_ratio_db = 4.67262
"""


def lane_run(root, name, text):
    folder = root / "spec" / "lane" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)


def test_figures_and_order_of_runs(tmp_path):
    lane_run(tmp_path, "ss_wirescale_2.0", LOG.replace("140.346", "123.7"))
    lane_run(tmp_path, "ss_wirescale_1.0", LOG)
    lane_run(tmp_path, "tt_wirescale_1.0", LOG.replace("140.346", "141.3"))
    runs, sources = margin_scan.collect([tmp_path])
    assert runs[("ss", 2.0)]["eye_height_mv"] == pytest.approx(123.7)
    assert runs[("ss", 1.0)]["sp_sn_skew_ps"] == pytest.approx(-1.57368)
    rows = margin_scan.table(runs, sources).splitlines()[4:]
    assert [row.split("|")[1:3] for row in rows] == [[" tt ", " 1 "], [" ss ", " 1 "], [" ss ", " 2 "]]
    assert "| 123.7 | 0.827 | 0.97 |" in rows[2]
    assert rows[2].endswith(f"| {tmp_path} |")
    assert margin_scan.table(runs, sources, "Lane runs of one commit.").splitlines()[2] == "Lane runs of one commit."


def test_corner_alone_is_its_own_scale_and_a_repeat_fails(tmp_path):
    lane_run(tmp_path / "ci", "ss", LOG)
    runs, _ = margin_scan.collect([tmp_path / "ci"])
    assert runs[("ss", 1.0)]["eye_height_mv"] == pytest.approx(140.346)
    lane_run(tmp_path / "again", "ss_wirescale_1.0", LOG)
    with pytest.raises(ScanError):
        margin_scan.collect([tmp_path / "ci", tmp_path / "again"])


def test_missing_log_or_eye_is_a_failed_run(tmp_path):
    lane_run(tmp_path, "ss_wirescale_3.0", None)
    lane_run(tmp_path, "ss_wirescale_1.5", "cpu_s = 5\n")
    runs, sources = margin_scan.collect([tmp_path])
    assert runs == {("ss", 3.0): None, ("ss", 1.5): None}
    assert margin_scan.table(runs, sources).count("run failed") == 2
    assert sources[("ss", 3.0)].endswith("(no command log)")
    assert sources[("ss", 1.5)].endswith("(cpu_s = 5)")


def test_garbled_value_or_folder_fails(tmp_path):
    lane_run(tmp_path, "ss_wirescale_1.0", LOG.replace("0.827146", "nan"))
    with pytest.raises(ScanError):
        margin_scan.collect([tmp_path])
    with pytest.raises(ScanError):
        margin_scan.collect([tmp_path / "none"])
    other = tmp_path / "other"
    lane_run(other, "ss_w2", LOG)
    with pytest.raises(ScanError):
        margin_scan.collect([other])


def test_plot_needs_a_finished_run(tmp_path):
    with pytest.raises(ScanError):
        margin_scan.plot({("ss", 1.0): None}, "ss", tmp_path / "scan.png")
    margin_scan.plot({("ss", 1.0): {"eye_height_mv": 140.0, "eye_width_ui": 0.83},
                      ("ss", 2.0): {"eye_height_mv": 124.0, "eye_width_ui": 0.71}}, "ss", tmp_path / "scan.png")
    assert (tmp_path / "scan.png").stat().st_size > 1000
