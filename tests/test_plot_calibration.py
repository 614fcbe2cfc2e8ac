import pytest

import plot_calibration
from plot_calibration import TraceError


def strobe(step, **codes):
    base = {"step": step, "trim": 16, "rep_pcode": 0, "rep_ncode": 0, "rep_bcal_p": 0, "rep_bcal_n": 0,
            "decision": 0}
    return dict(base, **codes)


def test_each_step_reads_its_own_code():
    trace = [strobe(0, trim=15), strobe(1, rep_pcode=64), strobe(2, rep_ncode=40), strobe(4, rep_bcal_p=12),
             strobe(6, rep_bcal_n=9)]
    assert plot_calibration.searched(trace) == [(0, "mid_trim", 15), (1, "pcode", 64), (2, "ncode", 40),
                                                (3, "bcal_p", 12), (4, "bcal_n", 9)]


def test_empty_or_garbled_trace_fails():
    for trace in (None, [], [strobe(7)], [{"trim": 3}], [{"step": 1, "trim": 3}]):
        with pytest.raises(TraceError):
            plot_calibration.searched(trace)


def test_plot_is_written(tmp_path):
    points = plot_calibration.searched([strobe(1, rep_pcode=code) for code in (64, 63, 62, 63)])
    plot_calibration.plot(points, "test", tmp_path / "trace.png")
    assert (tmp_path / "trace.png").stat().st_size > 1000
