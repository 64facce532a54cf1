import json

import pytest

from stofrac.models import fit
from stofrac.benches import flowbench

SLACK = """\
Startpoint: modulus.p[2]$_DFF_PN1_ (rising edge-triggered flip-flop clocked by div_clk)
worst slack max -12.5
time_unit_s = 9.999999960041972e-13
mon_clk_period = 1500.0
setup_slack = 123.4
hold_slack = -5.5
"""

POWER = """\
Annotated 16590 pin activities.
vcd         16590
unannotated    10
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.464330e-04 3.838406e-06 1.500136e-07 2.504214e-04  47.2%
Combinational        2.934862e-05 2.610103e-05 4.599875e-07 5.590964e-05  10.5%
Clock                1.228726e-04 1.013673e-04 2.397386e-08 2.242639e-04  42.3%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.986548e-04 1.313068e-04 6.339674e-07 5.305955e-04 100.0%
                            75.1%        24.7%         0.1%
"""


def test_slack_in_ns():
    setup, hold, period = flowbench.parse_slack(SLACK)
    assert setup == pytest.approx(0.1234)
    assert hold == pytest.approx(-0.0055)
    assert period == pytest.approx(1.5)


def test_slack_follows_the_time_unit():
    setup, hold, period = flowbench.parse_slack(SLACK.replace("9.999999960041972e-13", "1e-09")
                                                .replace("1500.0", "1.5").replace("123.4", "0.25"))
    assert (setup, hold, period) == pytest.approx((0.25, -5.5, 1.5))


@pytest.mark.parametrize("damage", ["no_setup", "no_hold", "no_unit", "twice", "garbled", "infinite", "empty"])
def test_bad_slack_report_raises(damage):
    text = {
        "no_setup": SLACK.replace("setup_slack = 123.4\n", ""),
        "no_hold": SLACK.replace("hold_slack = -5.5\n", ""),
        "no_unit": SLACK.replace("time_unit_s", "unit"),
        "twice": SLACK + "setup_slack = 1.0\n",
        "garbled": SLACK.replace("123.4", "12x.4"),
        "infinite": SLACK.replace("123.4", "1.0000000150474662e+30"),
        "empty": "",
    }[damage]
    with pytest.raises(ValueError):
        flowbench.parse_slack(text)


def test_worst_slack_either_order():
    slow, fast = (-0.20, 0.05), (0.30, -0.01)
    assert flowbench.worst_slack({"slow": slow, "fast": fast}) == ((-0.20, "slow"), (-0.01, "fast"))
    assert flowbench.worst_slack({"fast": fast, "slow": slow}) == ((-0.20, "slow"), (-0.01, "fast"))
    assert flowbench.worst_slack({"slow": fast, "fast": slow}) == ((-0.20, "fast"), (-0.01, "slow"))


def test_worst_slack_of_nothing_raises():
    with pytest.raises(ValueError):
        flowbench.worst_slack({})


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors__iter:0": 1052, "detailedroute__route__drc_errors": 3}
    assert flowbench.parse_route_violations(json.dumps(metrics)) == 3
    assert flowbench.parse_route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                                  json.dumps({"detailedroute__route__drc_errors": "N/A"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1})])
def test_bad_route_metrics_raise(text):
    with pytest.raises(ValueError):
        flowbench.parse_route_violations(text)


def test_power_in_mw():
    assert flowbench.parse_power(POWER) == pytest.approx(0.5305955)


def test_annotation_share():
    assert flowbench.parse_annotation(POWER) == pytest.approx(16590 / 16600)
    assert flowbench.parse_annotation(POWER.replace("unannotated    10", "unannotated 16590")) == pytest.approx(0.5)


@pytest.mark.parametrize("damage", ["no_total", "no_header", "bad_sum", "two_totals", "empty"])
def test_bad_power_report_raises(damage):
    text = {
        "no_total": POWER.replace("Total  ", "Tot    "),
        "no_header": POWER.replace("(Watts)", ""),
        "bad_sum": POWER.replace("5.305955e-04 100.0%", "9.305955e-04 100.0%"),
        "two_totals": POWER + POWER.splitlines()[-2] + "\n",
        "empty": "",
    }[damage]
    with pytest.raises(ValueError):
        flowbench.parse_power(text)


def test_low_annotation_raises():
    text = POWER.replace("unannotated    10", "unannotated 16590")
    with pytest.raises(ValueError):
        flowbench.parse_annotation(text, minimum=flowbench.MIN_ANNOTATED)
    assert flowbench.parse_annotation(POWER, minimum=flowbench.MIN_ANNOTATED) > 0.99


def test_missing_annotation_raises():
    with pytest.raises(ValueError):
        flowbench.parse_annotation(POWER.replace("vcd         16590\n", ""))


def test_make_print():
    text = "make: entering\nTC_NLDM_LIB_FILES: /a/x.lib.gz /a/y.lib\nOTHER: z\n"
    assert flowbench.parse_make_print(text, "TC_NLDM_LIB_FILES") == ["/a/x.lib.gz", "/a/y.lib"]
    with pytest.raises(ValueError):
        flowbench.parse_make_print(text, "WC_NLDM_LIB_FILES")
    with pytest.raises(ValueError):
        flowbench.parse_make_print("TC_NLDM_LIB_FILES: \n", "TC_NLDM_LIB_FILES")


def test_monitor_coverage():
    covered, ratio = flowbench.monitor_coverage(1.5, 8.0e9)
    assert covered == pytest.approx(10.6667e9, rel=1e-4)
    assert ratio == pytest.approx(4 / 3)
    with pytest.raises(ValueError):
        flowbench.monitor_coverage(0.0, 8.0e9)


def test_fastest_searched_ring_at_ff():
    p = fit.read(flowbench.ROOT / "tests" / "cases" / "fitted_ff.json")
    frequency, band = flowbench.fastest_searched_ring(p)
    assert band == 8
    assert frequency == pytest.approx(8.51e9, rel=0.01)


VCD = """$date today $end
$timescale
\t1ps
$end
$scope module stofrac_ctrl $end
$var wire 1 ! ref_clk $end
$upscope $end
$enddefinitions $end
#11760000
$dumpvars
1!
$end
#11762000
0!
#19952000
1!
"""


def test_vcd_span(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(VCD)
    first, last = flowbench.vcd_span(path)
    assert first == pytest.approx(11.76e-6)
    assert last - first == pytest.approx(2048 * 4e-9)
    path.write_text(VCD.replace("1ps", "10ns"))
    assert flowbench.vcd_span(path)[0] == pytest.approx(0.1176)


@pytest.mark.parametrize("damage", ["no_timescale", "one_stamp", "garbled", "order", "missing"])
def test_bad_vcd_raises(tmp_path, damage):
    path = tmp_path / "a.vcd"
    text = {
        "no_timescale": VCD.replace("$timescale", "$comment"),
        "one_stamp": VCD.split("#11762000")[0],
        "garbled": VCD.replace("#11762000", "#117x2000"),
        "order": VCD.replace("#11762000", "#21762000"),
        "missing": None,
    }[damage]
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        flowbench.vcd_span(path)


def fake_flow(monkeypatch, tmp_path, metrics):
    """Stand in for the flow's make: the routing target leaves metrics (None: no file), finish leaves nothing."""
    targets = []

    def run(command, log, cwd, env=None, timeout=None):
        targets.append(command[-1])
        if command[-1] == flowbench.ROUTE_TARGET and metrics is not None:
            logs = tmp_path / "orfs" / "logs" / flowbench.PLATFORM / flowbench.DESIGN / "base"
            logs.mkdir(parents=True, exist_ok=True)
            (logs / "5_2_route.json").write_text(metrics)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flowbench, "run", run)
    return targets


def test_violations_stop_the_flow_after_routing(monkeypatch, tmp_path, capsys):
    targets = fake_flow(monkeypatch, tmp_path, json.dumps({"detailedroute__route__drc_errors": 845}))
    assert flowbench.main() == 0
    out = capsys.readouterr().out
    assert targets == [flowbench.ROUTE_TARGET]
    assert "route_violations = 845\n" in out
    assert "setup_slack_ns" not in out and "power_mw" not in out


def test_clean_routing_goes_on_to_finish(monkeypatch, tmp_path, capsys):
    targets = fake_flow(monkeypatch, tmp_path, json.dumps({"detailedroute__route__drc_errors": 0}))
    # the stand-in leaves no 6_final.v, so the bench must fail there
    assert flowbench.main() == 1
    assert targets == [flowbench.ROUTE_TARGET, "finish"]
    assert "route_violations" not in capsys.readouterr().out


@pytest.mark.parametrize("metrics", [None, "{", json.dumps({"detailedroute__route__drc_errors": "845"})])
def test_missing_or_garbled_route_metrics_fail(monkeypatch, tmp_path, capsys, metrics):
    targets = fake_flow(monkeypatch, tmp_path, metrics)
    assert flowbench.main() == 1
    assert targets == [flowbench.ROUTE_TARGET]
    assert "route_violations" not in capsys.readouterr().out
