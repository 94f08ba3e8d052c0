import json
import shutil
from pathlib import Path

import pytest

from aaric import flow

CASES = Path(__file__).parent / "cases" / "flow"


def finished_run(root, report=None, route=None, drc=None):
    """A flow folder as the stock flow leaves it, from the case files or the given texts."""
    logs = root / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = root / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for folder, name, text in ((logs, "6_report.json", report), (logs, "5_2_route.json", route),
                               (reports, "5_route_drc.rpt", drc)):
        if text is None:
            shutil.copy(CASES / name, folder / name)
        else:
            (folder / name).write_text(text)
    return root


def changed(name, **values):
    data = json.loads((CASES / name).read_text())
    data.update(values)
    return json.dumps(data)


def test_read_finished_run(tmp_path):
    figures = flow.read(finished_run(tmp_path))
    assert figures.setup_slack == pytest.approx(0.183349)
    assert figures.hold_slack == pytest.approx(0.127406)
    assert figures.violations == 2
    assert figures.die_area == pytest.approx(112051)
    assert figures.core_area == pytest.approx(109307)
    assert figures.cell_area == pytest.approx(51324.2)


def test_negative_slack_is_read_as_such(tmp_path):
    report = changed("6_report.json", **{flow.SETUP_SLACK: -0.042, flow.HOLD_SLACK: -0.3})
    figures = flow.read(finished_run(tmp_path, report=report))
    assert figures.setup_slack == pytest.approx(-0.042)
    assert figures.hold_slack == pytest.approx(-0.3)


def test_clean_route_has_empty_report(tmp_path):
    route = changed("5_2_route.json", **{flow.ROUTE_ERRORS: 0})
    assert flow.read(finished_run(tmp_path, route=route, drc="")).violations == 0


def test_drc_report_count():
    assert flow.drc_report_count((CASES / "5_route_drc.rpt").read_text()) == 2
    assert flow.drc_report_count("\n") == 0


@pytest.mark.parametrize("text", ["route finished\n", "violation: Short\n  srcs: a b\n"])
def test_drc_report_garbled(text):
    with pytest.raises(flow.ReportError):
        flow.drc_report_count(text)


def test_router_count_disagrees_with_report(tmp_path):
    route = changed("5_2_route.json", **{flow.ROUTE_ERRORS: 0})
    with pytest.raises(flow.ReportError, match="lists 2"):
        flow.read(finished_run(tmp_path, route=route))


@pytest.mark.parametrize("value", [None, "0.18", True, float("nan")])
def test_slack_not_a_number(tmp_path, value):
    report = changed("6_report.json", **{flow.SETUP_SLACK: value})
    with pytest.raises(flow.ReportError, match=flow.SETUP_SLACK):
        flow.read(finished_run(tmp_path, report=report))


def test_missing_key(tmp_path):
    data = json.loads((CASES / "6_report.json").read_text())
    del data[flow.HOLD_SLACK]
    with pytest.raises(flow.ReportError, match=f"no {flow.HOLD_SLACK}"):
        flow.read(finished_run(tmp_path, report=json.dumps(data)))


def test_count_not_whole(tmp_path):
    route = changed("5_2_route.json", **{flow.ROUTE_ERRORS: 2.5})
    with pytest.raises(flow.ReportError, match="not a count"):
        flow.read(finished_run(tmp_path, route=route))


def test_garbled_metrics(tmp_path):
    with pytest.raises(flow.ReportError, match="not JSON"):
        flow.read(finished_run(tmp_path, report='{"finish__timing__setup__ws": 0.18,'))
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(flow.ReportError, match="not a table"):
        flow.metrics(listed)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "5_route_drc.rpt"])
def test_missing_report(tmp_path, name):
    root = finished_run(tmp_path)
    found = list(root.rglob(name))
    assert len(found) == 1
    found[0].unlink()
    with pytest.raises(flow.ReportError, match="no such report"):
        flow.read(root)
