# Figure printing tests

from measure import report
from measure.drive_search import SearchError
from measure.waveform import MeasurementError


def test_figures_print_as_name_equals_value(capsys):
    assert report.emit("bench", lambda: {"gain_db": 26.65432, "spur_dbc": -93.0}) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["gain_db = 26.6543", "spur_dbc = -93.0000"]


def test_failed_measurement_prints_no_figure(capsys):
    def broken():
        raise MeasurementError("no waveform file")

    def unbracketed():
        raise SearchError("5 dBm not bracketed in 4 points")

    for measure in (broken, unbracketed):
        assert report.emit("bench", measure) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert "bench:" in captured.err
