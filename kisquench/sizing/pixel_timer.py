"""Pixel sense edge and reset timer."""

from dataclasses import dataclass

from .ngspice import SizingError, check_margin, control, header, worst

# sense load, cathode ramp and reset timing
SENSE_WIRING_CAP = 5e-15
RAMP_TIME = 1e-9
RESET_START = 2e-9
MROFF_EDGE = 20e-12
TIMER_STOP = 100e-9


def timer(d, key, sh):
    tm, rt = f"tm_{key}", f"rt_{key}"
    return [d["XMTF"].instance(f"tf_{key}", tm, sh, "vdd", "vdd"),
            d["XMTL"].instance(f"tl_{key}", tm, "0", "vdd", "vdd"),
            d["XMTS"].instance(f"ts_{key}", rt, "mroff", tm, "vdd"),
            d["XMTN"].instance(f"tn_{key}", rt, "mroff", "0", "0"),
            d["XMTCAP"].instance(f"tcap_{key}", "0", rt, "0", "0"),
            d["XMXP"].instance(f"xp_{key}", f"rtxb_{key}", rt, "vdd", "vdd"),
            d["XMXN"].instance(f"xn_{key}", f"rtxb_{key}", rt, "0", "0")]


def turn_off(d, rtxb):
    """RB, RON, the level shifter and MR's driver, with R high and MG_GATE and ENB low as in the reset phase."""
    return [d["XMQ1N"].instance("q1n", "rb", "vdd", "q1", "0"),
            d["XMQ2N"].instance("q2n", "q1", rtxb, "0", "0"),
            d["XMQ1P"].instance("q1p", "rb", "vdd", "vdd", "vdd"),
            d["XMQ2P"].instance("q2p", "rb", rtxb, "vdd", "vdd"),
            d["XMO1P"].instance("o1p", "ron", "0", "o1", "vdd"),
            d["XMO2P"].instance("o2p", "o1", "rb", "o2", "vdd"),
            d["XMO3P"].instance("o3p", "o2", "0", "vdd", "vdd"),
            d["XMO1N"].instance("o1n", "ron", "0", "0", "0"),
            d["XMO2N"].instance("o2n", "ron", "rb", "0", "0"),
            d["XMO3N"].instance("o3n", "ron", "0", "0", "0"),
            d["XLS_XM1"].instance("ls1", "inb", "ron", "vdd", "vdd"),
            d["XLS_XM2"].instance("ls2", "inb", "ron", "0", "0"),
            d["XLS_XM3"].instance("ls3", "lsob", "ron", "0", "0"),
            d["XLS_XM4"].instance("ls4", "lso", "inb", "0", "0"),
            d["XLS_XM5"].instance("ls5", "lsob", "lso", "vddh", "vddh"),
            d["XLS_XM6"].instance("ls6", "lso", "lsob", "vddh", "vddh"),
            d["XMOPD"].instance("opd", "lso", "vddh", "0", "0"),
            d["XMOPU"].instance("opu", "lsob", "vdd", "vddh", "vddh"),
            d["XMDRP"].instance("drp", "mr_gate", "lso", "vddh", "vddh"),
            d["XMDRN"].instance("drn", "mr_gate", "lso", "0", "0"),
            "v_mr cath n_mr 0", d["XMR"].instance("mr", "n_mr", "mr_gate", "vddh", "vddh"),
            d["XMRP"].instance("rp", "mrx", "mr_gate", "vddh", "vddh"),
            d["XMRN"].instance("rn", "mrx", "vdd", "0", "0")]


def timer_deck(library, corner, devices, trip, threshold, reach, rearm):
    """Sense edge and reset timer, with MR read back on at RESET_START and the cathode at the trip point reach later."""
    d = devices
    vdd, vddh = corner.vdd, corner.vddh
    lines = header(f"pixel timer {corner.name}", library, corner) + [f"vddh vddh 0 {vddh:g}", f"vdd vdd 0 {vdd:g}"]

    # ramp the cathode through the trip point and step MROFF low
    start = RESET_START + reach - trip / rearm * RAMP_TIME
    if start < 0:
        raise SizingError(f"the cathode ramp at {corner.name} would start before 0 s, RESET_START is too short")
    lines += [f"vcath cath 0 pwl(0 0 {start:.6g} 0 {start + RAMP_TIME:.6g} {rearm:.6g})",
              f"vmroff mroff 0 pwl(0 {vdd:g} {RESET_START:g} {vdd:g} {RESET_START + MROFF_EDGE:g} 0)"]

    # load the sense with the down shift, the next stage and wiring
    lines += [d["XMSP"].instance("sp", "sh", "cath", "vddh", "vddh"), d["XMSN"].instance("sn", "sh", "cath", "0", "0"),
              d["XMCHP"].instance("chp", "chi", "sh", "vdd", "vdd"), d["XMCHN"].instance("chn", "chi", "sh", "0", "0"),
              d["XMA1N"].instance("a1n", "0", "chi", "0", "0"), d["XMA1P"].instance("a1p", "vdd", "chi", "vdd", "vdd"),
              f"csh sh 0 {SENSE_WIRING_CAP:g}"]

    # time RT with SH held high and with the sense's own SH, and turn MR off from the latter
    lines += timer(d, "slow", "vddh") + timer(d, "fast", "sh") + turn_off(d, "rtxb_fast")

    # measure the edges, both timers and MR leaving strong inversion
    vth = d["XMR"].param("mr", "vth")
    transient = [f"save all {vth}", f"tran 5p {TIMER_STOP:g} 0 20p",
                 f"meas tran t_trip when v(cath)={trip:.6g} rise=1",
                 f"meas tran t_chi when v(chi)={vdd / 2:g} rise=1",
                 f"meas tran t_sh90 when v(sh)={0.9 * vddh:g} fall=1",
                 f"meas tran t_sh50 when v(sh)={0.5 * vddh:g} fall=1",
                 f"meas tran t_sh10 when v(sh)={0.1 * vddh:g} fall=1",
                 f"meas tran t_fast when v(rt_fast)={threshold:.6g} rise=1",
                 f"meas tran t_slow when v(rt_slow)={threshold:.6g} rise=1",
                 f"let mr_drive = {vddh:g} - v(mr_gate) - abs({vth})",
                 "meas tran t_off when mr_drive=0 fall=1 td=t_fast"]
    names = ["t_trip", "t_chi", "t_sh90", "t_sh50", "t_sh10", "t_fast", "t_slow", "t_off"]
    return lines + control((transient, names)), names


@dataclass
class TimerPoint:
    delay: float
    fall: float
    timeout: float
    sense: float
    remainder: float
    turn_off: float
    reach: float
    rearm: float

    @property
    def reset(self):
        return self.sense + self.remainder

    @property
    def mr_off(self):
        return self.reset + self.turn_off

    @property
    def recharge(self):
        return self.rearm - self.reach


def read_timer(values, reach, rearm):
    """Timer figures of one corner, with reach and rearm the recharge times from 0 V to the trip and re-arm levels."""
    return TimerPoint(values["t_chi"] - values["t_trip"], values["t_sh10"] - values["t_sh90"],
                      values["t_slow"] - RESET_START, values["t_sh50"] - RESET_START,
                      values["t_fast"] - values["t_sh50"], values["t_off"] - values["t_fast"], reach, rearm)


def judge_reset(ends, rearms):
    """Margin of each corner's MR turn-off over its recharge to the re-arm level, or an error if MR turns off first."""
    if not ends or sorted(ends) != sorted(rearms):
        raise SizingError(f"MR turn-off times for {', '.join(sorted(ends)) or 'no corner'} but re-arm times for "
                          f"{', '.join(sorted(rearms)) or 'no corner'}")
    margins = {name: end - rearms[name] for name, end in ends.items()}
    name, margin = worst(margins)
    if not check_margin(margin):
        raise SizingError(f"at {name} MR turns off {-margin * 1e9:.3f} ns before the cathode reaches the re-arm "
                          "level, so the pixel re-arms with part of its excess bias")
    return margins
