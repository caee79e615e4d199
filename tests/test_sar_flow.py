import os
import shutil

import pytest

from promixcal import sar_flow
from promixcal.sar_flow import FlowError

CASES = os.path.join(os.path.dirname(__file__), "cases", "sar_flow")
SIGNOFF = "slow setup {slow_setup}\nslow hold {slow_hold}\nfast setup {fast_setup}\nfast hold {fast_hold}\ndrc {drc}\nantenna {antenna}\n"
POWER_SECTION = """==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
Total                  1.00e-05   1.00e-05   1.00e-10   {slow} 100.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
Total                  1.00e-05   1.00e-05   1.00e-10   {fast} 100.0%
"""


def work(tmp_path, signoff=None, finish=None, route=None):
    reports = tmp_path / "reports" / "sky130hd" / "sar" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "sar" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for folder, name, text in ((reports, "6_signoff.rpt", signoff), (reports, "6_finish.rpt", finish),
                               (logs, "5_2_route.json", route)):
        if text is None:
            shutil.copy(os.path.join(CASES, name), folder / name)
        else:
            (folder / name).write_text(text)
    return str(tmp_path)


def signoff(**changes):
    values = dict(slow_setup=2.0, slow_hold=0.9, fast_setup=4.0, fast_hold=0.1, drc=0, antenna=0)
    values.update(changes)
    return SIGNOFF.format(**values)


# KNOWN ANSWER

def test_routed_run(tmp_path):
    results, slacks, powers, worst = sar_flow.figures(work(tmp_path))
    assert results["setup_slack_ns"] == pytest.approx(2.3375)
    assert results["hold_slack_ns"] == pytest.approx(0.0977)
    assert results["violations"] == 0
    assert worst == "fast"
    assert results["power_uw"] == pytest.approx(53.3)
    assert results["current_ua"] == pytest.approx(53.3 / 1.8)
    assert powers["slow"] == pytest.approx(35.5e-6)


# WORST OF TWO CORNERS

@pytest.mark.parametrize("slow, fast", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_hold_either_corner(tmp_path, slow, fast):
    results = sar_flow.figures(work(tmp_path, signoff=signoff(slow_hold=slow, fast_hold=fast)))[0]
    assert results["hold_slack_ns"] == -0.2


@pytest.mark.parametrize("slow, fast", [(1.5, 6.0), (6.0, 1.5)])
def test_worst_setup_either_corner(tmp_path, slow, fast):
    results = sar_flow.figures(work(tmp_path, signoff=signoff(slow_setup=slow, fast_setup=fast)))[0]
    assert results["setup_slack_ns"] == 1.5


@pytest.mark.parametrize("slow, fast, corner", [("2.00e-05", "4.00e-05", "fast"), ("4.00e-05", "2.00e-05", "slow")])
def test_larger_power_either_corner(tmp_path, slow, fast, corner):
    results, _, _, worst = sar_flow.figures(work(tmp_path, finish=POWER_SECTION.format(slow=slow, fast=fast)))
    assert worst == corner
    assert results["power_uw"] == pytest.approx(40.0)
    assert results["current_ua"] == pytest.approx(40.0 / 1.8)


# VIOLATIONS

@pytest.mark.parametrize("routed, final, expected", [(3, 0, 5), (0, 3, 5), (1, 3, 5)])
def test_violations_add_antennas(tmp_path, routed, final, expected):
    route = f'{{"detailedroute__route__drc_errors": {routed}}}'
    results = sar_flow.figures(work(tmp_path, signoff=signoff(drc=final, antenna=2), route=route))[0]
    assert results["violations"] == expected


# MISSING OR GARBLED

@pytest.mark.parametrize("name", ["6_signoff.rpt", "6_finish.rpt", "5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    folder = work(tmp_path)
    for path in (tmp_path / "reports" / "sky130hd" / "sar" / "base" / name,
                 tmp_path / "logs" / "sky130hd" / "sar" / "base" / name):
        if path.exists():
            path.unlink()
    with pytest.raises(FlowError):
        sar_flow.figures(folder)


@pytest.mark.parametrize("text", [
    signoff(fast_hold="none"),
    signoff(slow_setup="nan"),
    signoff(drc="2.5"),
    signoff().replace("fast hold 0.1\n", ""),
    signoff().replace("antenna 0\n", ""),
    signoff() + "fast hold 0.3\n",
    signoff() + "worst slack 1.0\n",
])
def test_garbled_signoff_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        sar_flow.figures(work(tmp_path, signoff=text))


@pytest.mark.parametrize("text", [
    POWER_SECTION.format(slow="2.00e-05", fast="2.00e-05").split("Corner: fast")[0],
    POWER_SECTION.format(slow="2.00e-05", fast="lots"),
    POWER_SECTION.format(slow="2.00e-05", fast="2.00e-05").replace(" (Watts)", " (mW)"),
    POWER_SECTION.format(slow="2.00e-05", fast="2.00e-05").replace("finish report_power", "finish report_area"),
])
def test_garbled_power_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        sar_flow.figures(work(tmp_path, finish=text))


@pytest.mark.parametrize("text", ['{"detailedroute__antenna_diodes_count": 0}', '{"detailedroute__route__drc_errors": "0"}',
                                  "not json"])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(FlowError):
        sar_flow.figures(work(tmp_path, route=text))
