"""Tests of the pixel sizing checks."""

import subprocess

import pytest

from kisquench.sizing import ngspice, pixel, pixel_report, pixel_timer

SS_HOT = pixel.SEVEN_CORNERS[4]
LOWER, UPPER = 1.70, 2.20


def build_netlist():
    print("test_sizing_pixel: make build/netlist/pixel.spice")
    result = subprocess.run(["make", "build/netlist/pixel.spice"], cwd=ngspice.ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, f"make build/netlist/pixel.spice failed:\n{result.stdout}{result.stderr}"


def test_trip_just_past_the_floor():
    for trip, fails in ((pixel.TRIP_FLOOR - 0.001, True), (pixel.TRIP_FLOOR + 0.001, False)):
        print(f"test_sizing_pixel: trip {trip:.3f} V against the floor {pixel.TRIP_FLOOR:.2f} V")
        if fails:
            with pytest.raises(ngspice.SizingError, match="below vbrk"):
                pixel.judge_trip(trip, LOWER, UPPER, pixel.rearm_level(SS_HOT))
        else:
            low, high, where = pixel.judge_trip(trip, LOWER, UPPER, pixel.rearm_level(SS_HOT))
            assert where == "below window" and low < 0 < high
            low, high, where = pixel.judge_trip(trip, pixel.TRIP_FLOOR, UPPER, pixel.rearm_level(SS_HOT))
            assert where == "in window" and low == pytest.approx(0.001)


def test_trip_just_past_the_rearm_level():
    rearm = pixel.rearm_level(SS_HOT)
    assert rearm == pytest.approx(2.85)
    for trip, fails in ((rearm + 0.001, True), (rearm - 0.001, False)):
        print(f"test_sizing_pixel: trip {trip:.3f} V against the re-arm level {rearm:.3f} V")
        if fails:
            with pytest.raises(ngspice.SizingError, match="re-arm level"):
                pixel.judge_trip(trip, LOWER, UPPER, rearm)
        else:
            low, high, where = pixel.judge_trip(trip, LOWER, UPPER, rearm)
            assert where == "above window" and high < 0 < low


def test_trip_inside_the_window():
    print("test_sizing_pixel: trip in the middle of the window")
    low, high, where = pixel.judge_trip(2.0, LOWER, UPPER, 2.85)
    assert where == "in window"
    assert low == pytest.approx(0.3) and high == pytest.approx(0.2)
    with pytest.raises(ngspice.SizingError):
        pixel.judge_trip(float("nan"), LOWER, UPPER, 2.85)


def holds(slow_ff_cold=80e-9):
    table = {corner.name: {"fast": {"short": 1.0e-9, "long": 1.1e-9},
                           "slow": {"short": 150e-9, "long": 180e-9}} for corner in pixel.SEVEN_CORNERS}
    table["ff_cold"]["slow"] = {"short": slow_ff_cold, "long": 100e-9}
    return table


def test_worst_hold_in_both_orders():
    table = holds()
    for order in (list(table), list(reversed(table))):
        print(f"test_sizing_pixel: worst hold check with corners in the order {', '.join(order)}")
        rows = pixel.hold_checks({name: table[name] for name in order})
        label, corner, idle, value, limit, margin = pixel.worst_check(rows)
        assert (label, corner, idle, value) == ("VQ = 0 V, aim of at least", "ff_cold", "short", 80e-9)
        assert margin == pytest.approx(80 / 75 - 1)
        assert pixel.worst_check(rows[::-1]) == pixel.worst_check(rows)

    print("test_sizing_pixel: a short hold at ff_cold fails, and each limit takes its worse idle")
    rows = pixel.hold_checks(holds(slow_ff_cold=49e-9))
    assert [ngspice.check_margin(row[5]) for row in rows] == [True, False, False, True]
    assert [row[2] for row in rows] == ["long", "short", "short", "long"]


def test_missing_hold_is_an_error():
    table = holds()
    del table["ss_hot"]["slow"]["long"]
    print("test_sizing_pixel: hold table without the long idle at ss_hot")
    with pytest.raises(ngspice.SizingError, match="ss_hot"):
        pixel.hold_checks(table)


def test_garbled_or_missing_netlist(tmp_path):
    build_netlist()
    text = pixel.NETLIST.read_text()
    lines = text.splitlines()
    xmr = next(line for line in lines if line.startswith("XMR "))
    cases = {
        "no_xmr": ("\n".join(line for line in lines if not line.startswith("XMR ")), "no device XMR"),
        "no_xmtl": ("\n".join(line for line in lines if not line.startswith("XMTL ")), "no device XMTL"),
        "xmr_gate": (text.replace("XMR CATH MR_GATE VDDH", "XMR CATH VSS VDDH"), "XMR in .* expected"),
        "xmsn_gate_on_vdd": (text.replace("XMSN SH CATH VSS", "XMSN SH VDD VSS"), "XMSN in .* expected"),
        "xls_outputs_swapped": (text.replace("XLS RON LSO LSOB ", "XLS RON LSOB LSO "), "XLS_XM3 in .* expected"),
        "xmr_no_width": (text.replace(xmr, xmr.replace(" W=10 ", " ")), "XMR has no W"),
        "no_subcircuit": (text.replace(".subckt pixel ", ".subckt pixel_old "), "no subcircuit pixel"),
    }
    for case, (garbled, says) in cases.items():
        path = tmp_path / f"{case}.spice"
        path.write_text(garbled)
        print(f"test_sizing_pixel: netlist case {case}")
        assert garbled != text
        with pytest.raises(ngspice.SizingError, match=says):
            pixel.drawn_devices(path)
    print("test_sizing_pixel: netlist file missing")
    with pytest.raises(ngspice.SizingError, match="not found"):
        pixel.drawn_devices(tmp_path / "absent.spice")


def test_mr_off_just_past_the_rearm():
    rearms = {"ss_hot": 1.2e-9, "ff_cold": 0.6e-9}
    for step, fails in ((-1e-12, True), (1e-12, False)):
        ends = {"ss_hot": 2.9e-9, "ff_cold": 0.6e-9 + step}
        print(f"test_sizing_pixel: MR off {step * 1e12:+.0f} ps from the re-arm at ff_cold")
        if fails:
            with pytest.raises(ngspice.SizingError, match="ff_cold MR turns off 0.001 ns before"):
                pixel_timer.judge_reset(ends, rearms)
        else:
            margins = pixel_timer.judge_reset(ends, rearms)
            assert margins["ff_cold"] == pytest.approx(1e-12) and margins["ss_hot"] == pytest.approx(1.7e-9)


def test_mr_off_names_the_worst_corner_in_both_orders():
    rearms = {"tt": 0.85e-9, "ff_cold": 0.63e-9, "ff_hot": 0.85e-9}
    ends = {"tt": 0.84e-9, "ff_cold": 0.60e-9, "ff_hot": 0.80e-9}
    for order in (list(ends), list(reversed(ends))):
        print(f"test_sizing_pixel: MR off before the re-arm at {', '.join(order)}")
        with pytest.raises(ngspice.SizingError, match="at ff_hot MR turns off 0.050 ns"):
            pixel_timer.judge_reset({name: ends[name] for name in order}, rearms)


def test_mr_off_missing_or_nan_is_an_error():
    rearms = {"ss_hot": 1.2e-9, "ff_cold": 0.6e-9}
    print("test_sizing_pixel: MR off with a corner missing, none at all, and a nan")
    with pytest.raises(ngspice.SizingError, match="re-arm times"):
        pixel_timer.judge_reset({"ss_hot": 2.9e-9}, rearms)
    with pytest.raises(ngspice.SizingError, match="no corner"):
        pixel_timer.judge_reset({}, {})
    with pytest.raises(ngspice.SizingError, match="not a number"):
        pixel_timer.judge_reset({"ss_hot": 2.9e-9, "ff_cold": float("nan")}, rearms)


def test_run_without_git_is_an_error(tmp_path, monkeypatch):
    print(f"test_sizing_pixel: name the run from {tmp_path}, which is no repository")
    monkeypatch.setattr(pixel_report, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(ngspice.SizingError, match="cannot name the run"):
        pixel_report.run_name()


def test_drawn_netlist_reads():
    build_netlist()
    devices = pixel.drawn_devices()
    print(f"test_sizing_pixel: drawn MG {devices['XMG'].label}, MR {devices['XMR'].label} nf={devices['XMR'].nf}")
    assert sorted(devices) == sorted(pixel.EXPECTED)


def test_predicted_hold_matches_drawn_pixel():
    build_netlist()
    corner = ngspice.TYPICAL
    predicted = pixel.predict_hold(corner)["slow"]["short"]
    print(f"test_sizing_pixel: predicted hold at VQ = 0 V, {corner.name}, {predicted * 1e9:.1f} ns")

    # arm the drawn pixel, then pull the cathode to 1.0 V for 0.2 ns
    # The bench arms at 20 ns and fires at 60 ns, which is the idle time of the prediction.
    vdd, vddh = corner.vdd, corner.vddh
    stop = 60e-9 + 1.5 * predicted + 50e-9
    lines = ngspice.header("pixel hold", ngspice.model_library(), corner)
    lines += [f".include {pixel.NETLIST}",
              f"vddh vddh 0 {vddh:g}", f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vvq vq 0 0",
              f"ven enable 0 pwl(0 0 20n 0 20.1n {vdd:g})",
              "cj cath 0 250f", "cpulse pulse 0 50f",
              "vpull pull 0 1.0", "vfire fire 0 pwl(0 0 60n 0 60.01n 1 60.2n 1 60.21n 0)",
              "sarrival cath pull fire 0 arrival", ".model arrival sw vt=0.5 vh=0 ron=50 roff=1e12",
              "xdut cath pulse vq enable vdd vddh vss pixel"]
    measures = [f"tran 0.1n {stop:g} 0 1n",
                "meas tran armed find v(cath) at=59n",
                f"meas tran t_up when v(xdut.mg_gate)={vdd / 2:g} rise=1 td=50n",
                f"meas tran t_down when v(xdut.mg_gate)={vdd / 2:g} fall=1 td=t_up",
                "meas tran held find v(cath) at=100n",
                "let hold = t_down - t_up"]
    names = ["armed", "held", "t_up", "hold"]
    lines += ngspice.control((measures, names))
    print(f"test_sizing_pixel: transient of the drawn pixel to {stop * 1e9:.0f} ns")
    values = ngspice.run_ngspice("test_pixel_hold", lines, names)
    simulated = values["hold"]
    print(f"test_sizing_pixel: cathode armed at {values['armed']:.3f} V, held at {values['held']:.3f} V, "
          f"MG_GATE high from {values['t_up'] * 1e9:.2f} ns for {simulated * 1e9:.1f} ns, "
          f"{(simulated / predicted - 1) * 100:+.1f} % from the prediction")
    assert values["armed"] > pixel.rearm_level(corner)
    assert values["held"] < 0.1
    assert abs(simulated / predicted - 1) <= 0.10


def test_missing_pixel_netlist_is_an_error(tmp_path, monkeypatch):
    print("test_sizing_pixel: pixel sizing with no netlist")
    monkeypatch.setattr(pixel, "NETLIST", tmp_path / "absent.spice")
    with pytest.raises(ngspice.SizingError, match="make build/netlist/pixel.spice"):
        pixel.pixel_sizing()
