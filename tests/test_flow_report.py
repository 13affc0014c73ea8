"""Flow report reader"""

import pytest

from quietsample.flow_report import ReportError, corner_power, metric, slack_figures

ROUTE_JSON = """{
  "detailedroute__route__drc_errors__iter:3": 11,
  "detailedroute__route__drc_errors__iter:4": 0,
  "detailedroute__route__drc_errors": 0
}"""

FINISH_REPORT = """Path Group: ref_clk
Path Type: max
Corner: slow
           0.03   slack (MET)

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.51e-04   5.44e-05   6.41e-06   7.12e-04  39.3%
----------------------------------------------------------------
Total                  1.26e-03   5.36e-04   1.48e-05   1.81e-03 100.0%
                          69.6%      29.6%       0.8%

Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.84e-03   7.96e-04   4.58e-07   2.64e-03 100.0%
"""

SLACK_LOG = """[INFO ODB-0227] LEF file: merged
setup_slack_slow_ns = 0.0323
hold_slack_slow_ns = 0.1558
setup_slack_fast_ns = 2.6302
hold_slack_fast_ns = 0.0819
"""


def test_route_violations_read_from_the_final_key():
    assert metric(ROUTE_JSON, "detailedroute__route__drc_errors", "5_2_route.json") == 0


def test_missing_route_key_fails():
    with pytest.raises(ReportError, match="no key"):
        metric('{"detailedroute__route__drc_errors__iter:0": 875}', "detailedroute__route__drc_errors", "5_2_route.json")


def test_non_numeric_metric_fails():
    with pytest.raises(ReportError, match="not a number"):
        metric('{"finish__design__instance__area": "N/A"}', "finish__design__instance__area", "6_report.json")


def test_power_of_each_corner_in_mw():
    power = corner_power(FINISH_REPORT)
    assert power == pytest.approx({"slow": 1.81, "fast": 2.64})


def test_missing_corner_power_fails():
    text = FINISH_REPORT.split("Corner: fast")[0]
    with pytest.raises(ReportError, match="fast"):
        corner_power(text)


def test_power_outside_report_power_is_not_read():
    with pytest.raises(ReportError, match="no report_power"):
        corner_power(FINISH_REPORT.replace("finish report_power", "finish report"))


def test_slack_figures_read():
    assert slack_figures(SLACK_LOG) == {
        "setup_slack_slow_ns": 0.0323, "hold_slack_slow_ns": 0.1558,
        "setup_slack_fast_ns": 2.6302, "hold_slack_fast_ns": 0.0819}


def test_missing_slack_fails():
    text = SLACK_LOG.replace("hold_slack_fast_ns = 0.0819\n", "")
    with pytest.raises(ReportError, match="hold_slack_fast_ns"):
        slack_figures(text)


def test_infinite_slack_fails():
    with pytest.raises(ReportError):
        slack_figures(SLACK_LOG.replace("0.0819", "inf"))
