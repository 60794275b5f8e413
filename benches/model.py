#!/usr/bin/env python3
"""Model bench: block runs at one corner, the loop parameters fitted to them, and the loop figures."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.loop import latch_state  # noqa: E402
from meas import raw, skew  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from model import measure, noise  # noqa: E402
from model.params import CODES, REF_HZ, TAPS, LoopParams, ParameterError  # noqa: E402

REF_PERIOD = 1 / REF_HZ
TARGET_HZ = loopmodel.TARGET_HZ
OSC_PERIOD = 1 / TARGET_HZ
FREQ_STEP = OSC_PERIOD / 50
TIMING_STEP = OSC_PERIOD / 200
REF_EDGE = 0.3e-9
REF_START = 2e-9

# tuning curves: a coarse sweep of every band, then three points around 3.2 GHz
COARSE_VCTRL = (0.35, 0.55, 0.75, 0.95, 1.2, 1.45)
FINE_SPAN = 0.025
TUNING_STOP = 16e-9

# sampler run: 13.75 MHz above 3.2 GHz walks the sample 49.5 degrees a cycle, so the 24 samples
# fall on 24 different phases (12.5 MHz put them on only eight, too few for a three-harmonic fit)
SAMPLER_OFFSET_HZ = 13.75e6
SAMPLER_SETTLE = 5
SAMPLER_CYCLES = 24
# Taps come from bench sources at the DLL's spacing. The lead-in is the first loop's tap-0 delay at tt;
# the loop delay it sets moves the phase margin by well under a degree over +-0.7 ns.
TAP0_LEAD = 0.68e-9

# impulse sensitivity: small charge kicks, each at a later phase of its own period
KICKS = 24
KICK_SPACING = 16
KICK_SETTLE_PERIODS = 4
KICK_WINDOW = 8
KICK_CHARGE = 5e-15
KICK_WIDTH = 4e-12
KICK_SETTLE = 10e-9

# pump current against held voltage, over more than the held range
PUMP_HELD_V = 0.5
PUMP_HELD_STEP = 0.025

# tank noise at bias points over the cycle
CYCLE_POINTS = 16

# DLL line: a coarse walk from rest, then two controls with the previous pulse in flight
LINE_COARSE = (0.2, 0.5, 0.8, 1.1, 1.4)
LINE_FINE_SPAN = 0.01
LINE_COARSE_STEP = 20e-12
LINE_STEP = 5e-12
LINE_COARSE_STOP = 17e-9

# skew run: the tank driven at 3.2 GHz, main and aux samplers on its buffer, DLL and aux on transistors
DRIVE_AMPLITUDE = 1.0
DRIVE_OHMS = 5
SKEW_BAND = 8
# Line state at the start: the last reference pulse in flight, its rising edge past stage
# RISING_STAGE and its falling edge past FALLING_STAGE. The main track-and-hold starts in its
# hold, so its bootstrap capacitors start charged, and tap12 opens the window 0.6 ns later.
# The quadrature run measures when that pulse's tap16 meets the first tap0 at the phase
# detector, and the in-phase run moves its reference edge so that the two coincide.
RISING_STAGE = 11
FALLING_STAGE = 3
REF_DELAY_GUESS = 2.43e-9
HELD_READ = 0.4e-9
HELD_MARGIN = 50e-12
QUADRATURE_STOP = 4.7e-9
IN_PHASE_STOP = 13.4e-9
START_MISMATCH = 20e-12

FATAL = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "singular matrix",
         "measure failed", "no such vector", "failed!")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


PRINT_LOCK = threading.Lock()


def say(line):
    """One whole line of the log; the skew chain prints from its own thread."""
    with PRINT_LOCK:
        print(line, flush=True)


def wait_child(process, limit_s):
    """Exit code and CPU seconds of one ngspice child, which is killed past limit_s."""
    deadline = time.monotonic() + limit_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            raise subprocess.TimeoutExpired(process.args, limit_s)
        time.sleep(0.2)


def run_ngspice(deck, work, name, text, limit_s=1800, may_fail=()):
    """Run one deck; any error stops the bench, except a failed measure of a name in may_fail."""
    path = work / f"{name}.sp"
    path.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=work, stdout=stream, stderr=subprocess.STDOUT)
        returncode, used = wait_child(process, limit_s)
    say(f"{name} run: {used:.1f} s of CPU")
    content = log.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {returncode}), see {log}")
    lines = [line for line in content.splitlines()
             if not any(f"measure  {name}  " in line or f"meas tran {name} " in line for name in may_fail)]
    for marker in FATAL:
        for line in lines:
            if marker in line:
                raise BenchError(f"ngspice reported '{line.strip()}' on {path.name}, see {log}")
    return content


# netlist access

def subckt_ports(netlist, name):
    """Port names of a subcircuit in the netlist signoff wrote."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise BenchError(f"subcircuit {name} is not in the netlist")


def instance(netlist, label, name, nets):
    """An instance wired by port name; every port must be named in nets."""
    wired = []
    for port in subckt_ports(netlist, name):
        if port in nets:
            wired.append(nets[port])
        else:
            raise BenchError(f"port {port} of {name} is not wired by the model bench")
    return f"x{label} " + " ".join(wired) + f" {name}"


def coil_values(netlist):
    """Series L and R of the coil's pi model."""
    text = netlist[netlist.index(".subckt coil"):]
    text = text[:text.index(".ends")]
    inductance = re.search(r"^l\S*\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    resistance = re.search(r"^r\S*\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    if not inductance or not resistance:
        raise BenchError("the coil model has no series L and R")
    return spice_number(inductance.group(1)), spice_number(resistance.group(1))


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise BenchError(f"cannot read {text!r} as a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


class Decks:
    def __init__(self, header, netlist_path, vdd):
        self.header = header
        self.netlist_path = netlist_path
        self.netlist = pathlib.Path(netlist_path).read_text()
        self.vdd = vdd

    def head(self, title, klu=True):
        solver = " klu" if klu else ""
        return [title, f".include {self.header}", f".include {self.netlist_path}",
                f".options method=trap{solver}", "vsupply vdd 0 {vdd}"]

    def bias(self):
        return [
            instance(self.netlist, "bias", "bias", {
                "vdd": "vdd", "vss": "0", "en": "vdd", "ib_sspd": "ib_sspd", "ib_vco": "ib_vco",
                "ib_dll": "ib_dll", "ib_aux": "ib_aux", "ib_div": "ib_div", "vpreset": "vpreset"}),
            "* bias diodes of the blocks not in this run, estimated",
            "rib_dll ib_dll 0 40k",
            "rib_aux ib_aux 0 40k",
            "rib_div ib_div 0 40k",
        ]

    def oscillator(self, code, vctrl_node="vctrl", coil=True):
        lines = [instance(self.netlist, "vco", "vco", {
            "vctrl": vctrl_node, "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0",
            "coil_p": "coil_p", "coil_n": "coil_n", "vbuf_p": "vbuf_p", "vbuf_n": "vbuf_n",
            "vdiv_p": "vdiv_p", "vdiv_n": "vdiv_n", "ibias": "ib_vco", "vdd": "vdd", "vss": "0"})]
        if coil:
            lines.append(instance(self.netlist, "coil", "coil", {"p": "coil_p", "n": "coil_n", "vss": "0"}))
        lines += [f"vband{bit} band{bit} 0 {self.vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += ["* divider input, estimated", "cdiv_p vdiv_p 0 55f", "cdiv_n vdiv_n 0 55f"]
        return lines

    @staticmethod
    def sampler_load():
        return ["* both track-and-holds and the aux ladder on the buffer, estimated",
                "cbuf_p vbuf_p 0 155f", "cbuf_n vbuf_n 0 155f",
                "rladder_p vbuf_p ladder_mid 10k", "rladder_n vbuf_n ladder_mid 10k", "cladder ladder_mid 0 150f"]

    @staticmethod
    def aux_load():
        return ["* aux sampler and ladder on the buffer, estimated",
                "caux_p vbuf_p 0 8f", "caux_n vbuf_n 0 8f",
                "rladder_p vbuf_p ladder_mid 10k", "rladder_n vbuf_n ladder_mid 10k", "cladder ladder_mid 0 150f"]

    # tuning curves

    def tuning(self, points, name):
        lines = self.head("model bench: oscillator tuning curves")
        lines += self.bias()
        lines += ["rctrl vctrl_source vctrl 1k", "vctrl vctrl_source 0 0.9"]
        lines += self.oscillator(0)
        lines += self.sampler_load()
        lines += [".ic v(xvco.tank_p)=1.0 v(xvco.tank_n)=0.8", ".control", "set num_threads=1",
                  "save v(vbuf_p) v(vbuf_n) v(coil_p) v(coil_n)",
                  f"echo -n > {name}.dat"]
        previous = None
        for code, vctrl in sorted(points):
            # A band's frequency rises with vctrl, so the next point's 45th rising crossing comes
            # before this one's, give or take the start phase, and its run stops 1 % and 100 ps after
            # this one's (5 to 12 % fewer steps). The amplitudes peak in the first period after 8 ns,
            # as the start-up swing decays.
            if code != previous:
                lines.append(f"set point_stop = {TUNING_STOP:.4g}")
                previous = code
            lines += [f"alter vband{bit} dc = {self.vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
            lines += [
                f"alter vctrl dc = {vctrl:.5f}",
                f"tran {FREQ_STEP:.4g} $point_stop 0 {FREQ_STEP:.4g}",
                "let vbuf = v(vbuf_p) - v(vbuf_n)",
                "let vtank = v(coil_p) - v(coil_n)",
                "let t_first = -1", "let t_last = -1", "let buf_high = -1", "let buf_low = 1",
                "let tank_high = -1",
                "meas tran t_first when vbuf=0 rise=25",
                "meas tran t_last when vbuf=0 rise=45",
                "meas tran buf_high max vbuf from=8n",
                "meas tran buf_low min vbuf from=8n",
                "meas tran tank_high max vtank from=8n",
                "let freq = 20/(t_last - t_first)",
                "let buf_amp = (buf_high - buf_low)/2",
                f"echo {code} {vctrl:.5f} $&freq $&buf_amp $&tank_high >> {name}.dat",
                "let bound = 1.01 * t_last + 100p",
                f"if bound gt {TUNING_STOP:.4g}", f"let bound = {TUNING_STOP:.4g}", "end",
                "set point_stop = $&bound",
                "destroy all",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    # sampler, pump pulse and loop delay

    def taps(self, ports):
        lines = []
        edge = REF_START + REF_EDGE / 2 + TAP0_LEAD
        for port in ports:
            match = re.fullmatch(r"tap(\d+)", port)
            if match:
                k = int(match.group(1))
                delay = edge + k * REF_PERIOD / TAPS - 30e-12
                lines += [f"v{port} {port}_source 0 pulse(0 {{vdd}} {delay:.5g} 60p 60p {REF_PERIOD / 2 - 60e-12:.5g} "
                          f"{REF_PERIOD:.5g})", f"r{port} {port}_source {port} 200"]
        return lines

    def sampler(self, code, vctrl, vlock):
        ports = subckt_ports(self.netlist, "refbuf")
        stop = (SAMPLER_SETTLE + SAMPLER_CYCLES) * REF_PERIOD + REF_START
        lines = self.head("model bench: sampler, pump pulse and loop delay")
        lines += self.bias()
        lines += [f"vref ref_source 0 pulse(0 {{vdd}} {REF_START:.4g} {REF_EDGE} {REF_EDGE} 4.7n 10n)",
                  "rref ref_source ref 50"]
        lines += self.taps(ports)
        nets = {port: port for port in ports}
        nets.update({"vdd": "vdd", "vss": "0"})
        lines.append(instance(self.netlist, "refbuf", "refbuf", nets))
        lines += ["* logic clock and DLL input loads, estimated", "cclk clk 0 30f", "cdll dll_ref 0 20f"]
        lines.append(instance(self.netlist, "sspd", "sspd", {
            "vbuf_p": "vbuf_p", "vbuf_n": "vbuf_n", "trk_p": "trk_p", "trk_n": "trk_n", "pump_en": "pump_en",
            "pol": "0", "gear": "0", "sweep": "0", "preset": "0", "vpreset": "vpreset", "hold_p": "hold_p",
            "hold_n": "hold_n", "vctrl": "pump_out", "vc1": "vc1", "ibias": "ib_sspd", "vdd": "vdd", "vss": "0"}))
        lines += ["* the pump into a held control voltage, so the oscillator keeps its offset",
                  f"vpump pump_out 0 {vlock:.5f}", f"vvc1 vc1 0 {vlock:.5f}",
                  "* aux comparator input on the held voltage, estimated",
                  "chold_p hold_p 0 5f", "chold_n hold_n 0 5f",
                  "rctrl vctrl_source vctrl 1k", f"vctrl vctrl_source 0 {vctrl:.5f}", "cctrl vctrl 0 2.2p"]
        lines += self.oscillator(code)
        lines += self.aux_load()
        lines += [".ic v(xvco.tank_p)=1.0 v(xvco.tank_n)=0.8", ".control", "set num_threads=1",
                  "save v(ref) v(dll_ref) v(vbuf_p) v(vbuf_n) v(hold_p) v(hold_n) v(trk_p) v(trk_n) v(pump_en) i(vpump)",
                  f"tran {FREQ_STEP:.4g} {stop:.6g} 0 {FREQ_STEP:.4g}",
                  "write sampler.raw", ".endc", ".end", ""]
        return "\n".join(lines)

    # Gm, gear, sweep, preset and thresholds

    def static(self, common_mode, vlock):
        lines = self.head("model bench: pump gain, gear, sweep and preset", klu=False)
        lines += self.bias()
        lines.append(instance(self.netlist, "sspd", "sspd", {
            "vbuf_p": "buf_cm", "vbuf_n": "buf_cm", "trk_p": "0", "trk_n": "vdd", "pump_en": "vdd",
            "pol": "0", "gear": "gear", "sweep": "sweep", "preset": "0", "vpreset": "vpreset",
            "hold_p": "hold_p", "hold_n": "hold_n", "vctrl": "pump_out", "vc1": "vc1", "ibias": "ib_sspd",
            "vdd": "vdd", "vss": "0"}))
        lines += [f"vcm buf_cm 0 {common_mode:.4f}",
                  "* held voltage: common mode on hold_n, difference from vheld",
                  f"vhold_n hold_n 0 {common_mode:.4f}", "vheld hold_p hold_n dc 0 ac 1",
                  f"vpump pump_out 0 {vlock:.5f}", f"vvc1 vc1 0 {vlock:.5f}",
                  "vgear gear 0 0", "vsweep sweep 0 0",
                  "hpump pump_sense 0 vpump 1"]
        lines += [".control", "set num_threads=1",
                  "op",
                  "let preset = v(vpreset)",
                  "echo preset $&preset > static.dat",
                  "noise v(pump_sense) vheld dec 10 1k 10g",
                  "setplot noise1",
                  "wrdata pump_noise.dat onoise_spectrum inoise_spectrum",
                  "destroy all",
                  "dc vheld -0.02 0.02 0.005",
                  "wrdata gm_normal.dat i(vpump)",
                  f"dc vheld {-PUMP_HELD_V} {PUMP_HELD_V} {PUMP_HELD_STEP}",
                  "wrdata pump_normal.dat i(vpump)",
                  f"alter vgear dc = {self.vdd}",
                  "dc vheld -0.02 0.02 0.005",
                  "wrdata gm_gear.dat i(vpump)",
                  f"dc vheld {-PUMP_HELD_V} {PUMP_HELD_V} {PUMP_HELD_STEP}",
                  "wrdata pump_gear.dat i(vpump)",
                  "alter vgear dc = 0",
                  "op",
                  "let idle = i(vvc1)",
                  "echo idle $&idle >> static.dat",
                  f"alter vsweep dc = {self.vdd}",
                  "op",
                  "let swept = i(vvc1)",
                  "echo swept $&swept >> static.dat",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def window(self, common_mode):
        # The aux block has a run of its own because its latches make every point of the pump's
        # DC sweeps fall back on gmin stepping (ten minutes at ff).
        lines = self.head("model bench: window thresholds of the aux ladder", klu=False)
        lines += self.bias()
        aux_nets = {port: "0" for port in subckt_ports(self.netlist, "aux")}
        aux_nets.update({"vbuf_p": "buf_cm", "vbuf_n": "buf_cm", "hold_p": "buf_cm", "hold_n": "buf_cm",
                         "hi": "aux_hi", "lo": "aux_lo", "ibias": "ib_aux", "vdd": "vdd", "vss": "0"})
        lines.append(instance(self.netlist, "aux", "aux", aux_nets))
        lines.remove("rib_aux ib_aux 0 40k")
        lines += [f"vcm buf_cm 0 {common_mode:.4f}",
                  ".control", "set num_threads=1",
                  "op",
                  "let window = v(xaux.ladder_hi) - v(xaux.ladder_lo)",
                  "echo window $&window > window.dat",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    # kT/C of the track-and-hold

    def track_noise(self, common_mode):
        lines = self.head("model bench: track-and-hold noise", klu=False)
        lines += self.bias()
        lines.append(instance(self.netlist, "sspd", "sspd", {
            "vbuf_p": "vbuf_p", "vbuf_n": "vbuf_n", "trk_p": "vdd", "trk_n": "0", "pump_en": "0",
            "pol": "0", "gear": "0", "sweep": "0", "preset": "0", "vpreset": "vpreset", "hold_p": "hold_p",
            "hold_n": "hold_n", "vctrl": "vctrl", "vc1": "vctrl", "ibias": "ib_sspd", "vdd": "vdd", "vss": "0"}))
        lines += [f"vin buf_cm 0 dc {common_mode:.4f} ac 1",
                  "* buffer output resistance, estimated from its load resistors",
                  "rbuf_p buf_cm vbuf_p 200", "rbuf_n buf_cm vbuf_n 200",
                  "vctrl vctrl 0 0.9",
                  "chold_p hold_p 0 5f", "chold_n hold_n 0 5f",
                  ".control", "set num_threads=1", "op",
                  "noise v(hold_p, hold_n) vin dec 20 1k 200g",
                  "setplot noise1",
                  "wrdata track_noise.dat onoise_spectrum",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    # filter impedance and its resistor noise

    def filter(self, vlock):
        lines = self.head("model bench: loop filter impedance", klu=False)
        lines.append(instance(self.netlist, "lpf", "lpf", {
            "vctrl": "vctrl", "vc1": "vc1", "gear": "gear", "vdd": "vdd", "vss": "0"}))
        lines += ["vgear gear 0 0",
                  "* control level through a noiseless 10 Gohm, so only the filter's own noise shows",
                  f"vlevel level 0 {vlock:.5f}", "rlevel level vctrl 10g noisy=0",
                  "iac 0 vctrl dc 0 ac 1",
                  ".control", "set num_threads=1", "op",
                  "ac dec 10 10k 300meg",
                  "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
                  "wrdata filter_normal.dat zr zi",
                  f"alter vgear dc = {self.vdd}",
                  "ac dec 10 10k 300meg",
                  "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
                  "wrdata filter_gear.dat zr zi",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def filter_noise(self, vlock):
        lines = self.head("model bench: loop filter resistor noise", klu=False)
        lines.append(instance(self.netlist, "lpf", "lpf", {
            "vctrl": "vctrl", "vc1": "vc1", "gear": "0", "vdd": "vdd", "vss": "0"}))
        lines += [f"vlevel level 0 dc {vlock:.5f} ac 1", "rlevel level vctrl 10g noisy=0",
                  ".control", "set num_threads=1", "op",
                  "noise v(vctrl) vlevel dec 20 1k 10g",
                  "setplot noise1",
                  "wrdata filter_noise.dat onoise_spectrum",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    # reference buffer at its switching point

    def reference_noise(self):
        ports = subckt_ports(self.netlist, "refbuf")
        lines = self.head("model bench: reference buffer noise at its switching point", klu=False)
        nets = {port: port for port in ports}
        nets.update({"vdd": "vdd", "vss": "0"})
        lines.append(instance(self.netlist, "refbuf", "refbuf", nets))
        lines += [f"v{port} {port} 0 0" for port in ports if re.fullmatch(r"tap\d+", port)]
        lines += ["* the reference source's own 50 ohm is left out of the circuit's noise",
                  "vref ref_source 0 dc 0.9 ac 1", "rref ref_source ref 50 noisy=0",
                  "ctrk_p trk_p 0 40f", "ctrk_n trk_n 0 40f", "cpump pump_en 0 20f", "cclk clk 0 30f",
                  "cdll dll_ref 0 20f",
                  ".control", "set num_threads=1",
                  *trip_search("vref", 0, self.vdd, 0.001, f"v(xrefbuf.ref_b)={self.vdd / 2}"),
                  "echo trip $&trip > reference.dat",
                  "alter vref dc = $&trip",
                  "op",
                  "noise v(xrefbuf.ref_b) vref dec 20 1k 100g",
                  "setplot previous",
                  "wrdata reference_noise.dat onoise_spectrum inoise_spectrum",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    # DLL lead-in to tap 0 at its switching point, with the line at one reference period

    def dll(self, input_nets):
        ports = subckt_ports(self.netlist, "dll")
        nets = {port: port for port in ports}
        nets.update({"dll_start": "0", "ibias": "ib_dll", "vdd": "vdd", "vss": "0"})
        nets.update(input_nets)
        lines = [instance(self.netlist, "dll", "dll", nets)]
        lines += ["* multiplexer, comparator and refbuf loads on the taps, estimated"]
        lines += [f"c{port} {port} 0 10f" for port in ports if re.fullmatch(r"tap\d+", port)]
        # the control node is held by a bench source, so the line keeps the delay it is given
        lines += ["vcontrol xdll.vctl 0 0.5"]
        return lines

    def line(self, controls, in_flight):
        """The DLL line held at each control by the bench, detector idle, with the taps' own loads.

        From rest the first pulse runs about 17 ps faster over the line than one that follows
        another, as in the skew run. The coarse runs start from rest and walk outwards from the
        middle control; the fine runs start with the skew run's previous pulse in flight and
        measure the pulse after it."""
        delay, stop = (REF_DELAY_GUESS, IN_PHASE_STOP + 1e-9) if in_flight else (2e-9, LINE_COARSE_STOP)
        lines = self.head("model bench: DLL line against its control")
        lines += ["ibias vdd ib 20u",
                  f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6g} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE:.6g} "
                  f"{REF_PERIOD})",
                  "rref ref_src dll_ref 50"]
        nets = {f"tap{k}": f"tap{k}" for k in range(TAPS)}
        nets.update({"dll_ref": "dll_ref", "dll_start": "0", "ibias": "ib", "vdd": "vdd", "vss": "0"})
        lines.append(instance(self.netlist, "dll", "dll", nets))
        lines += [
            "* the control held through 10 mohm, which outweighs the integrator and the start switch",
            "vhold hold 0 0.9",
            "rhold hold xdll.vctl 0.01",
            "",
            "* the taps' own loads: the aux multiplexer, the refbuf replica on tap0 and its inverters",
            "* on taps 2, 4 and 12, and the evaluation select on tap8",
            "vselect select 0 {vdd}",
            "xmux0 tap0 select 0 0 vdd vdd bus sky130_fd_sc_hd__einvp_2",
            "xreplica tap0 select 0 0 vdd vdd replica sky130_fd_sc_hd__einvp_2",
            "cbus bus 0 60f",
            "creplica replica 0 40f",
        ]
        lines += [f"xmux{k} tap{k} 0 0 0 vdd vdd bus sky130_fd_sc_hd__einvp_2" for k in range(1, TAPS)]
        lines += [f"xin{k}_n in{k} tap{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
                  f"xin{k}_p in{k} tap{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
                  for k in (2, 4, 12)]
        lines += ["xevsel tap8 0 vdd 0 0 vdd vdd evsel sky130_fd_sc_hd__mux2_1"]
        if in_flight:
            lines += [".ic " + " ".join(line_state(self.vdd))]
        lines += [".control", "set num_threads=1", "save v(tap0) v(xdll.tap16)", "echo -n > dll_line.dat"]
        # A run has nothing more to read once the tap16 edge it measures has risen.
        if in_flight:
            lines += [f"stop when time > {REF_DELAY_GUESS + 0.75 * REF_PERIOD:.4g} "
                      f"when v(xdll.tap16) > {0.55 * self.vdd:.4g}"]
            for control in controls:
                lines += [f"alter vhold dc = {control:.5f}", *self.line_point(control, stop, 2, LINE_STEP),
                          "destroy all"]
        else:
            lines += [f"stop when v(xdll.tap16) > {0.55 * self.vdd:.4g}"]
            lines += self.line_walk(list(controls), len(controls) // 2, 0, stop)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def line_point(self, control, stop, edge, step):
        return [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                "let t_first = -1",
                "let t_last = -1",
                f"meas tran t_first when v(tap0)={self.vdd / 2} rise=1",
                f"meas tran t_last when v(xdll.tap16)={self.vdd / 2} rise={edge}",
                f"echo {control:.5f} $&t_first $&t_last >> dll_line.dat"]

    def line_walk(self, controls, index, direction, stop):
        """Line runs from the middle control outwards until two runs bracket one reference period.

        Only the two runs next to the period set the fine search, so the controls beyond them
        are not run. A run whose tap 16 edge does not come before the stop counts as too long."""
        lines = [f"alter vhold dc = {controls[index]:.5f}",
                 *self.line_point(controls[index], stop, 1, LINE_COARSE_STEP),
                 f"let long = (t_last lt 0) or (t_last - t_first ge {REF_PERIOD:g})"]
        shorter = (["destroy all", *self.line_walk(controls, index - 1, -1, stop)]
                   if index > 0 and direction <= 0 else [])
        longer = (["destroy all", *self.line_walk(controls, index + 1, 1, stop)]
                  if index < len(controls) - 1 and direction >= 0 else [])
        if shorter and longer:
            lines += ["if long", *shorter, "else", *longer, "end"]
        elif shorter:
            lines += ["if long", *shorter, "end"]
        elif longer:
            lines += ["if long eq 0", *longer, "end"]
        return lines

    def skew(self, control):
        """Quadrature run, then the in-phase run with its reference edge moved to meet the DLL's pulse."""
        pulse = f"{REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD}"
        taps = {f"tap{k}": f"tap{k}" for k in range(TAPS)}
        lines = self.head("model bench: main and aux samplers on one buffer")
        lines += [
            "* At every corner plain Newton failed both operating points of this run, and gmin stepping",
            "* starts from zero either way, so the plain attempt is skipped.",
            ".options noopiter",
            "vsupply_aux vdd_aux 0 {vdd}",
            f"vref ref_src 0 pulse(0 {self.vdd} {REF_DELAY_GUESS:.6g} {pulse})",
            "rref ref_src ref 50",
            "",
            "* bias currents, as the DLL line search uses",
            "iib_dll vdd_aux ib_dll 20u",
            "iib_aux vdd_aux ib_aux 20u",
            "iib_sspd vdd ib_sspd 20u",
            "iib_vco vdd ib_vco 20u",
            "",
            "* static controls through the logic's output resistance",
            "vhigh high 0 {vdd}",
            "rdll_start high dll_start 1k",
            "rmode high mode 1k",
            "rstep step 0 1k",
            "rarm arm 0 1k",
            "rring ring_rst 0 1k",
            "rpol pol 0 1k",
            "rgear gear 0 1k",
            "rsweep sweep 0 1k",
            "rpreset preset 0 1k",
            "vpreset_src preset_level 0 0.35",
            "rpreset_level preset_level vpreset 10k",
        ]
        lines += [f"rband{bit} {'high' if (SKEW_BAND >> bit) & 1 else '0'} band{bit} 1k" for bit in range(4)]
        lines += ["", "* blocks"]
        nets = {port: port for port in ("ref", "tap0", "tap2", "tap4", "tap12", "trk_p", "trk_n", "pump_en", "clk",
                                        "dll_ref", "vdd")}
        lines.append(instance(self.netlist, "refbuf", "refbuf", {**nets, "vss": "0"}))
        lines.append(instance(self.netlist, "dll", "dll", {**taps, "dll_ref": "dll_ref", "dll_start": "dll_start",
                                                          "ibias": "ib_dll", "vdd": "vdd_aux", "vss": "0"}))
        nets = {port: port for port in ("vbuf_p", "vbuf_n", "hold_p", "hold_n", "step", "arm", "mode", "ring_rst",
                                        "hi", "lo")}
        lines.append(instance(self.netlist, "aux", "aux", {**nets, **taps, "ibias": "ib_aux", "vdd": "vdd_aux",
                                                          "vss": "0"}))
        nets = {port: port for port in ("vbuf_p", "vbuf_n", "trk_p", "trk_n", "pump_en", "pol", "gear", "sweep",
                                        "preset", "vpreset", "hold_p", "hold_n", "vctrl", "vc1", "vdd")}
        lines.append(instance(self.netlist, "sspd", "sspd", {**nets, "ibias": "ib_sspd", "vss": "0"}))
        lines.append(instance(self.netlist, "lpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "gear": "gear",
                                                          "vdd": "vdd", "vss": "0"}))
        nets = {port: port for port in ("vctrl", "band3", "band2", "band1", "band0", "coil_p", "coil_n", "vbuf_p",
                                        "vbuf_n", "vdiv_p", "vdiv_n", "vdd")}
        lines.append(instance(self.netlist, "vco", "vco", {**nets, "ibias": "ib_vco", "vss": "0"}))
        lines.append(instance(self.netlist, "coil", "coil", {"p": "coil_p", "n": "coil_n", "vss": "0"}))
        lines += [
            "",
            "* tank drive at 3.2 GHz",
            f"vdrive drive_p drive_n sin(0 {DRIVE_AMPLITUDE} {TARGET_HZ:.6g} 0 0 90)",
            f"rdrive_p drive_p coil_p {DRIVE_OHMS}",
            f"rdrive_n drive_n coil_n {DRIVE_OHMS}",
            "",
            "* logic clock pins, logic inputs and the divider input, estimated",
            "cclk clk 0 30f",
            "chi hi 0 5f",
            "clo lo 0 5f",
            "cdiv_p vdiv_p 0 55f",
            "cdiv_n vdiv_n 0 55f",
            "",
            ".ic " + " ".join(skew_state(control, self.vdd) + ["v(vctrl)=0.9", "v(vc1)=0.9"]),
            ".control",
            "set num_threads=1",
            "save " + " ".join(SKEW_SAVE),
            *self.quadrature_stop(),
            "write skew_quadrature.raw",
            "let t_tap0 = -1",
            "let t_tap16 = -1",
            f"meas tran t_tap0 when v(tap0)={self.vdd / 2} rise=1",
            f"meas tran t_tap16 when v(xdll.tap16)={self.vdd / 2} rise=1",
            "* the drive's phase moves back with the later reference edge, so the two runs stay in quadrature",
            f"let ref_delay = {REF_DELAY_GUESS:.6g} + t_tap16 - t_tap0",
            f"let drive_phase = -360 * {TARGET_HZ:.6g} * (t_tap16 - t_tap0)",
            "echo $&drive_phase > drive_phase.dat",
            f"alter @vref[pulse] = [ 0 {self.vdd} $&ref_delay {pulse} ]",
            f"alter @vdrive[sin] = [ 0 {DRIVE_AMPLITUDE} {TARGET_HZ:.6g} 0 0 $&drive_phase ]",
            "destroy all",
            "delete all",
            f"tran {TIMING_STEP:.4g} {IN_PHASE_STOP:.4g} 0 {TIMING_STEP:.4g}",
            "write skew_in_phase.raw",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def quadrature_stop(self):
        """The quadrature run, paused once both samplers hold and resumed until both held voltages are read."""
        half = self.vdd / 2
        # A stop on time sets a breakpoint there, which changes every later step, so the pause is
        # on the two hold signals alone. The final stop comes after the last point the figures read.
        return [f"stop when v(trk_n) > {half} when v(xaux.sampler_on) < {half}",
                f"tran {TIMING_STEP:.4g} {QUADRATURE_STOP:.4g} 0 {TIMING_STEP:.4g}",
                f"let t_held = time[length(time) - 1] + {HELD_READ + HELD_MARGIN:.4g}",
                f"if t_held lt {QUADRATURE_STOP:.4g}",
                "delete all",
                "stop when time > $&t_held",
                "resume",
                "end"]

    def dll_bias(self, control):
        lines = self.head("model bench: DLL starving bias at its line control", klu=False)
        lines += [line for line in self.bias() if not line.startswith("rib_dll")]
        lines += ["vref dll_ref 0 0"]
        lines += self.dll({"dll_ref": "dll_ref"})
        lines[lines.index("vcontrol xdll.vctl 0 0.5")] = f"vcontrol xdll.vctl 0 {control:.4f}"
        lines += [".control", "set num_threads=1", "op",
                  "let vp = v(xdll.vp)", "let vn = v(xdll.vn)",
                  "echo $&vp $&vn > dll_bias.dat",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def dll_noise(self, vp, vn):
        # A copy of the lead-in's starved inverter, on the DLL's starving bias and loaded as in
        # the line, is driven at its switching point. The whole DLL in a DC sweep needs gmin
        # stepping at every point, and through the tap buffer the gain leaves no DC step inside
        # the linear range.
        lines = self.head("model bench: DLL lead-in noise at its switching point", klu=False)
        lines += [f"vp vp 0 {vp:.5f}", f"vn vn 0 {vn:.5f}",
                  "vin lead_in 0 dc 0.9 ac 1",
                  "xlead lead_in lead_out vp vn vdd 0 dll_starved",
                  "xnext lead_out next_out vp vn vdd 0 dll_stage",
                  "xtap lead_out tap_copy vdd 0 dll_tap",
                  "* tap-0 load, estimated",
                  "ctap_copy tap_copy 0 10f",
                  ".control", "set num_threads=1",
                  *trip_search("vin", round(0.2 * self.vdd, 3), round(0.8 * self.vdd, 3), 0.0005,
                               f"v(lead_out)={self.vdd / 2}"),
                  "echo trip $&trip > dll.dat",
                  "alter vin dc = $&trip",
                  "op",
                  "noise v(lead_out) vin dec 20 1k 100g",
                  "setplot previous",
                  "wrdata dll_noise.dat onoise_spectrum inoise_spectrum",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    # oscillator: impulse sensitivity and tank noise over the cycle

    def kicks(self, code, vctrl, period):
        start = KICK_SETTLE
        points = ["0 0"]
        times = []
        for k in range(KICKS):
            t = start + k * KICK_SPACING * period + (k / KICKS) * period
            times.append(t + KICK_WIDTH / 2)
            peak = 2 * KICK_CHARGE / KICK_WIDTH
            points += [f"{t:.6g} 0", f"{t + KICK_WIDTH / 2:.6g} {peak:.6g}", f"{t + KICK_WIDTH:.6g} 0"]
        stop = start + (KICKS * KICK_SPACING + 4) * period
        lines = self.head("model bench: oscillator impulse sensitivity from charge kicks")
        lines += self.bias()
        lines += ["rctrl vctrl_source vctrl 1k", f"vctrl vctrl_source 0 {vctrl:.5f}", "cctrl vctrl 0 2.2p"]
        lines += self.oscillator(code)
        lines += self.sampler_load()
        lines += ["* small charge kicks into the tank from a bench source",
                  f"ikick coil_n coil_p pwl({' '.join(points)})",
                  ".ic v(xvco.tank_p)=1.0 v(xvco.tank_n)=0.8", ".control", "set num_threads=1",
                  "save v(coil_p) v(coil_n)",
                  f"tran {TIMING_STEP:.4g} {stop:.6g} 0 {TIMING_STEP:.4g}",
                  "write kicks.raw", ".endc", ".end", ""]
        return "\n".join(lines), np.array(times)

    def tank_noise(self, code, vctrl, tank_amplitude):
        lines = self.head("model bench: tank noise current at bias points over the cycle", klu=False)
        lines += self.bias()
        lines += [f"vctrl vctrl 0 {vctrl:.5f}"]
        lines += self.oscillator(code, coil=False)
        lines += self.sampler_load()
        lines += ["* the coil is replaced by a source that holds the tank at each point of the cycle;",
                  "* its loss is added from the coil model",
                  "vtank coil_p coil_n dc 0 ac 1", "htank tank_sense 0 vtank 1",
                  ".control", "set num_threads=1"]
        thetas = 2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
        for k, theta in enumerate(thetas):
            lines += [f"alter vtank dc = {tank_amplitude * math.sin(theta):.5f}", "op",
                      "noise v(tank_sense) vtank dec 10 1k 10g",
                      "setplot noise1",
                      f"wrdata tank_noise_{k}.dat onoise_spectrum",
                      "destroy all"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines), thetas


# start state of the skew run

def line_state(vdd):
    """.ic entries of the DLL line with the previous pulse in flight."""
    entries = []
    for stage in range(TAPS + 2):
        high = FALLING_STAGE < stage <= RISING_STAGE
        entries.append(f"v(xdll.d{stage})={vdd if high else 0}")
        if stage:
            entries.append(f"v(xdll.xs{stage}.mid)={0 if high else vdd}")
    return entries


def flop_state(path, high, set_type=False):
    """.ic entries holding a kit flip-flop's slave latch so that Q = high."""
    # dfrtp: Q is the slave node a_1108_47#; dfstp: Q is a_1032_413#
    slave, inverse = ("a_1032_413#", "a_1182_261#") if set_type else ("a_1108_47#", "a_1283_21#")
    level, other = ("{vdd}", 0) if high else (0, "{vdd}")
    return [f"v({path}.{slave})={level}", f"v({path}.{inverse})={other}"]


def skew_state(control, vdd):
    """DLL at its control with the previous pulse in the line; aux ring on tap 0, idle."""
    entries = [f"v(xdll.vctl)={control:.5f}"] + line_state(vdd)
    # The arming flop's master is set too: left free, it came up low at ss and took the slave
    # with it, and the start switch then emptied vctl.
    detector = {**latch_state("xdll.xarm", True, vdd), **latch_state("xdll.xffast", False, vdd),
                **latch_state("xdll.xfslow", False, vdd)}
    entries += [f"v({node})={value:.4g}" for node, value in detector.items()]

    # ring flops: sel0 set, every other clear; step and arm synchronisers clear
    entries += flop_state("xaux.xring0", True)
    for tap in range(1, TAPS - 1):
        entries += flop_state(f"xaux.xring{tap}", False)
    entries += flop_state(f"xaux.xring{TAPS - 1}", False, set_type=True)
    for name in ("xstep1", "xstep2", "xarm1", "xarm2"):
        entries += flop_state(f"xaux.{name}", False)
    return entries


SKEW_SAVE = (["v(ref)", "v(trk_p)", "v(trk_n)", "v(hold_p)", "v(hold_n)", "v(vbuf_p)", "v(vbuf_n)",
              "v(xaux.comp_p)", "v(xaux.comp_n)", "v(xaux.sampler_on)", "v(xaux.sel0)", "v(xaux.sel1)",
              "v(xaux.sel15)", "v(xdll.tap16)", "v(xdll.vctl)", "v(pump_en)"]
             + [f"v(tap{k})" for k in range(TAPS)])


def trip_search(source, start, stop, step, level):
    """Falling trip point of a DC sweep, found on a 10 mV grid and then read on the fine grid.

    Every point of a fine sweep over the whole range fell back on gmin stepping at ff, so only
    the three coarse intervals around the crossing get the fine step, on the same grid points.
    The second sweep moves the plot numbers, so a noise run after it takes its spectra with
    setplot previous rather than by the plot's name."""
    return [f"dc {source} {start} {stop} 0.01",
            "let coarse = -1",
            f"meas dc coarse when {level} fall=1",
            f"let fine_low = {start} + floor((coarse - {start})/0.01)*0.01 - 0.01",
            f"if fine_low < {start}",
            f"  let fine_low = {start}",
            "end",
            "let fine_high = fine_low + 0.03",
            f"if fine_high > {stop}",
            f"  let fine_high = {stop}",
            "end",
            f"dc {source} $&fine_low $&fine_high {step}",
            "let trip = -1",
            f"meas dc trip when {level} fall=1"]


# block measurements

def tuning_rows(decks, work, points, name):
    run_ngspice(decks, work, name, decks.tuning(points, name))
    rows = measure.read_rows(work / f"{name}.dat", 5)
    if len(rows) != len(points):
        raise BenchError(f"{name}.dat holds {len(rows)} points, {len(points)} expected")
    for code, vctrl, freq, amplitude, tank in rows:
        if not (2e9 < freq < 4.5e9 and 0.02 < amplitude < 1.0 and tank > 0.1):
            raise BenchError(f"band {int(code)} at {vctrl} V: frequency {freq:g} Hz, buffer {amplitude:g} V, "
                             f"tank {tank:g} V is no steady oscillation")
    return rows


def fine_points(rows):
    points = []
    for code in range(CODES):
        mine = rows[rows[:, 0] == code]
        mine = mine[np.argsort(mine[:, 1])]
        if not mine[0, 2] <= TARGET_HZ <= mine[-1, 2]:
            continue
        centre = float(np.interp(TARGET_HZ, mine[:, 2], mine[:, 1]))
        for vctrl in (centre - FINE_SPAN, centre, centre + FINE_SPAN):
            vctrl = min(max(vctrl, COARSE_VCTRL[0]), COARSE_VCTRL[-1])
            if np.all(np.abs(mine[:, 1] - vctrl) > 2e-3) and all(abs(v - vctrl) > 2e-3 for c, v in points if c == code):
                points.append((code, round(vctrl, 5)))
    return points


def line_rows(work):
    """Control, and line delay from tap0 to tap16 (infinite where tap16 did not rise), of each line run."""
    path = work / "dll_line.dat"
    if not path.exists():
        raise BenchError("the DLL line run wrote no dll_line.dat")
    rows = []
    for line in path.read_text().splitlines():
        try:
            control, first, last = (float(part) for part in line.split())
        except ValueError:
            raise BenchError(f"garbled line delay {line!r} in {path}") from None
        if first < 0:
            raise BenchError(f"the DLL line shows no tap0 edge at control {control} V")
        rows.append((control, last - first if last > 0 else math.inf))
    return rows


def dll_control(decks, work):
    """Control for a line of one reference period: a coarse walk, then two fine runs around it."""
    run_ngspice(decks, work, "line_coarse", decks.line(LINE_COARSE, in_flight=False), may_fail=("t_last",))
    coarse = sorted(line_rows(work))
    below = [row for row in coarse if row[1] < REF_PERIOD]
    above = [row for row in coarse if row[1] >= REF_PERIOD]
    if not below or not above:
        raise BenchError("the DLL line spans no reference period: "
                         + ", ".join(f"{c:.2f} V {d * 1e9:.2f} ns" for c, d in coarse))
    (c0, d0), (c1, d1) = below[-1], above[0]
    guess = c0 + (REF_PERIOD - d0) * (c1 - c0) / (d1 - d0)

    run_ngspice(decks, work, "line_fine", decks.line([guess - LINE_FINE_SPAN, guess + LINE_FINE_SPAN], in_flight=True),
                may_fail=("t_last",))
    fine = line_rows(work)
    if len(fine) != 2 or not all(math.isfinite(delay) for _, delay in fine):
        raise BenchError(f"the fine line runs give {fine}, two finite line delays expected")
    controls, delays = zip(*fine)
    slope, offset = np.polyfit(delays, controls, 1)
    control = float(slope * REF_PERIOD + offset)
    if not min(controls) - 0.05 <= control <= max(controls) + 0.05:
        raise BenchError(f"the fine search left its span: {control:.4f} V")
    return control, coarse, fine


class Chain:
    """A run of the bench in a thread of its own, whose error comes back when its result is taken."""

    def __init__(self, work):
        self.value, self.error = None, None
        self.thread = threading.Thread(target=self.run, args=(work,), daemon=True)
        self.thread.start()

    def run(self, work):
        try:
            self.value = work()
        except BaseException as error:
            self.error = error

    def result(self):
        self.thread.join()
        if self.error is not None:
            raise self.error
        return self.value


def skew_runs(decks, work):
    """DLL control for one reference period, then the skew run at it."""
    control, coarse, fine = dll_control(decks, work)
    run_ngspice(decks, work, "skew", decks.skew(control))
    return control, coarse, fine


def timing_figures(work, vdd):
    """The skew run's figures; a missing, garbled or incomplete run stops the bench."""
    try:
        return skew_figures(work, vdd)
    except ValueError as error:
        raise BenchError(f"the skew run gave no figure: {error}") from None


def skew_figures(work, vdd):
    """Skew of the two samplers and every tap's sampling instant, from the two skew runs' waveforms."""
    try:
        shift = float((work / "drive_phase.dat").read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise ValueError("the quadrature run wrote no drive phase") from None
    runs = {}
    for name, phase in (("quadrature", 90.0), ("in_phase", shift)):
        run = skew.read_run(raw.read(work / f"skew_{name}.raw"), vdd, TAPS, REF_PERIOD / TAPS, HELD_READ)
        run["phase"] = math.radians(phase)
        runs[name] = run
        print(f"{name} run: tap0 {run['tap0'] * 1e9:.4f} ns, tap16 of the previous pulse "
              f"{run['start_mismatch'] * 1e12:+.1f} ps from it, DLL control moved "
              f"{(run['vctl_end'] - run['vctl_start']) * 1e3:+.2f} mV (transistors, skew run)")
    in_phase = runs["in_phase"]
    print(f"line from tap0 to tap16 in the in-phase run: {in_phase['line'] * 1e9:.4f} ns (transistors, skew run)")
    if abs(in_phase["start_mismatch"]) > START_MISMATCH:
        raise ValueError("the in-phase run starts the DLL's phase detector off balance")

    figures = skew.run_figures(in_phase, runs["quadrature"], TARGET_HZ, REF_PERIOD, TAPS)
    for name, sampler in figures["samplers"].items():
        print(f"{name} sampler: hold edge {(sampler['edge'] - in_phase['tap0']) * 1e12:.1f} ps after tap0, "
              f"effective instant {sampler['delay'] * 1e12:+.1f} ps from it, held amplitude "
              f"{sampler['amplitude'] * 1e3:.1f} mV of a buffer peak {in_phase['buffer_peak'] * 1e3:.1f} mV "
              "(transistors, skew run)")
    for tap, error in figures["tap_errors"].items():
        print(f"tap {tap:2d}: pin {figures['pins'][tap] * 1e12:+6.1f} ps, buffer {figures['buffer'][tap] * 1e12:+6.1f} ps, "
              f"sampling instant {error * 1e12:+6.1f} ps")
    print(f"worst tap {figures['worst_tap']}")
    return figures


def sampler_figures(data, vdd):
    """Track gain, buffer swing, pump pulse and loop delay from the sampler run."""
    time = data["time"]
    half = vdd / 2
    samples = measure.edge_times(time, data["v(trk_n)"], half, rising=True)
    start = REF_START + SAMPLER_SETTLE * REF_PERIOD
    samples = samples[samples > start - 0.5 * REF_PERIOD]
    samples = samples[samples < time[-1] - 0.6 * REF_PERIOD]
    if len(samples) < SAMPLER_CYCLES - 1:
        raise BenchError(f"the sampler run holds {len(samples)} samples, {SAMPLER_CYCLES - 1} expected")

    held_wave = data["v(hold_p)"] - data["v(hold_n)"]
    held, rises, falls = [], [], []
    pump_rise = measure.edge_times(time, data["v(pump_en)"], half, rising=True)
    pump_fall = measure.edge_times(time, data["v(pump_en)"], half, rising=False)
    for t in samples:
        window = (time > t + 0.2e-9) & (time < t + 0.6e-9)
        if window.sum() < 3:
            raise BenchError(f"no held voltage after the sample at {t:g} s")
        held.append(float(np.mean(held_wave[window])))
        rise = pump_rise[(pump_rise > t) & (pump_rise < t + 0.6 * REF_PERIOD)]
        fall = pump_fall[(pump_fall > t) & (pump_fall < t + 0.6 * REF_PERIOD)]
        if not len(rise) or not len(fall) or fall[0] < rise[0]:
            raise BenchError(f"no pump pulse after the sample at {t:g} s")
        rises.append(rise[0] - t)
        falls.append(fall[0] - t)

    span = (time > samples[0]) & (time < samples[-1])
    buffer = data["v(vbuf_p)"] - data["v(vbuf_n)"]
    edges = measure.crossings(time[span], buffer[span])
    freq = (len(edges) - 1) / (edges[-1] - edges[0])
    amplitude = (buffer[span].max() - buffer[span].min()) / 2
    # the buffer's own phase at each sample, so that a drifting frequency does not spoil the fit
    edges = measure.crossings(time, buffer)
    held_amplitude = measure.held_slope(held, measure.phase_at(edges, samples))
    common = float(np.mean((data["v(hold_p)"][span] + data["v(hold_n)"][span]) / 2))

    slews = {}
    for name in ("ref", "dll_ref"):
        wave = data[f"v({name})"]
        slew = []
        for t in measure.edge_times(time, wave, half, rising=True):
            near = np.flatnonzero(np.abs(time - t) < 30e-12)
            if len(near) >= 2:
                slew.append(np.polyfit(time[near], wave[near], 1)[0])
        if not slew:
            raise BenchError(f"no rising edge slope of {name} in the sampler run")
        slews[name] = float(np.median(slew))

    # pump charge a cycle at the largest held voltage, where the Gm cell runs out of tail current
    current = data["i(vpump)"]
    charges = []
    for t in samples:
        cycle = (time >= t) & (time < t + 0.6 * REF_PERIOD)
        charges.append(np.trapezoid(current[cycle], time[cycle]))
    largest = int(np.argmax(np.abs(held)))
    return {
        "frequency_hz": freq,
        "buffer_amplitude_v": amplitude,
        "held_amplitude_v": held_amplitude,
        "track_gain": held_amplitude / amplitude,
        "pulse_s": float(np.mean(np.array(falls) - np.array(rises))),
        "loop_delay_s": float(np.mean((np.array(falls) + np.array(rises)) / 2)),
        "held_common_v": common,
        "ref_slew_v_per_s": slews["ref"],
        "dll_ref_slew_v_per_s": slews["dll_ref"],
        "largest_held_v": held[largest],
        "largest_pump_a": charges[largest] / float(np.mean(np.array(falls) - np.array(rises))),
    }


def static_figures(work):
    values = {}
    for name in ("window", "static"):
        if not (work / f"{name}.dat").exists():
            raise BenchError(f"the {name} run wrote no {name}.dat")
        for line in (work / f"{name}.dat").read_text().splitlines():
            fields = line.split()
            if len(fields) != 2:
                raise BenchError(f"{name}.dat: garbled line {line!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise BenchError(f"{name}.dat: not a number in {line!r}") from None
    for name in ("window", "preset", "idle", "swept"):
        if name not in values:
            raise BenchError(f"the static runs give no {name}")
    # the sweep source pushes current into vc1, which the holding source then sinks
    values["sweep"] = values["swept"] - values["idle"]
    normal = measure.read_rows(work / "gm_normal.dat", 2)
    gear = measure.read_rows(work / "gm_gear.dat", 2)
    gm = measure.slope(normal[:, 0], normal[:, 1])
    gm_gear = measure.slope(gear[:, 0], gear[:, 1])
    curve = {}
    for code, name in ((0, "normal"), (1, "gear")):
        rows = measure.read_rows(work / f"pump_{name}.dat", 2)
        if len(rows) < round(2 * PUMP_HELD_V / PUMP_HELD_STEP) + 1:
            raise BenchError(f"pump_{name}.dat holds {len(rows)} points, "
                             f"{round(2 * PUMP_HELD_V / PUMP_HELD_STEP) + 1} expected")
        curve[code] = rows.T.copy()
    return {"window_v": values["window"], "vpreset_v": values["preset"], "sweep_a": values["sweep"],
            "gm_s": gm, "gear_ratio": gm_gear / gm, "pump_curve": curve}


def filter_figures(work):
    fits = {}
    for gear in ("normal", "gear"):
        rows = measure.read_rows(work / f"filter_{gear}.dat", 4)
        fits[gear] = measure.fit_filter(rows[:, 0], rows[:, 1] + 1j * rows[:, 3])
    return fits


def density(path, columns=1):
    freq, values = measure.read_spectrum(path)
    if values.shape[1] != columns:
        raise BenchError(f"{path} holds {values.shape[1]} spectra, {columns} expected")
    return freq, values ** 2


def at(freq, values, where):
    return float(np.exp(np.interp(math.log(where), np.log(freq), np.log(values))))


# loop figures

def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def print_plant_inputs(params, timing):
    """Every figure the acquisition plant takes, with the run that made it, and what is not measured."""
    held = {name: sampler["amplitude"] * 1e3 for name, sampler in timing["samplers"].items()}
    errors = ", ".join(f"{error * 1e12:+.1f}" for error in params.tap_error_s[1:])
    print(f"plant inputs at {params.corner}, each from this bench's own run at this corner (transistors):")
    for figure, run in (
            (f"tuning curves of all {len(params.bands)} bands", "tuning_coarse and tuning_fine runs"),
            ("buffer amplitude at 3.2 GHz by band, "
             + ", ".join(f"{code}: {value * 1e3:.1f}" for code, value in sorted(params.band_amplitude_v.items()))
             + " mV", "tuning runs"),
            (f"track gain {params.track_gain:.3f}, pump pulse {params.pulse_s * 1e9:.3f} ns, loop delay "
             f"{params.loop_delay_s * 1e9:.3f} ns", "sampler run"),
            (f"Gm {params.gm_s * 1e6:.2f} uS, gear ratio {params.gear_ratio:.3f}, pump curves of both gears, sweep "
             f"{params.sweep_a * 1e6:.2f} uA, preset {params.vpreset_v:.3f} V", "static run"),
            (f"filter R {params.r_ohm / 1e3:.2f} kohm, C1 {params.c1_f * 1e12:.2f} pF, C2 {params.c2_f * 1e12:.2f} pF",
             "filter run"),
            (f"window {params.window_lo_v * 1e3:+.1f} and {params.window_hi_v * 1e3:+.1f} mV", "window run"),
            (f"sampling skew {params.skew_s * 1e12:+.2f} ps", "skew run"),
            (f"tap errors of taps 1 to {TAPS - 1}: {errors} ps", "skew run")):
        print(f"  {figure} ({run})")
    print("model inputs not measured yet: the window is the aux ladder's operating point, not the latches' "
          "decision level; the aux held amplitude "
          f"({params.aux_amplitude_v * 1e3:.1f} mV) is the main sampler's track gain times the least band "
          f"amplitude, not the aux sampler's own (on one buffer in the skew run the aux sampler held "
          f"{held['aux']:.1f} mV where the main sampler held {held['main']:.1f} mV)")


def noise_sources(params, row, band_loop, extra, freq):
    """Output phase density of each source, one-sided rad^2/Hz, in the closed loop of one band."""
    closed = np.abs(band_loop.closed_loop(freq)) ** 2
    error = np.abs(band_loop.error(freq)) ** 2
    kpd = loopmodel.detector_gain(params.track_gain, params.band_amplitude_v.get(row["code"], params.amplitude_v))
    average_gain = band_loop.charge_c * REF_HZ

    pump_freq, pump = extra["pump"]
    pump_density = noise.gated_density(freq, pump_freq, pump, params.pulse_s)

    filter_freq, filter_density = extra["filter"]
    osc_white = noise.oscillator_density(freq, extra["oscillator_white"], 0.0)
    osc_flicker = noise.oscillator_density(freq, 0.0, np.interp(freq, extra["oscillator_freq"],
                                                                extra["oscillator_flicker"]))
    reference = (2 * math.pi * TARGET_HZ) ** 2 * np.interp(freq, extra["reference_freq"], extra["reference"])
    source = (2 * math.pi * TARGET_HZ) ** 2 * np.interp(freq, extra["reference_freq"], extra["reference_source"])
    dll = (2 * math.pi * TARGET_HZ) ** 2 * np.interp(freq, extra["dll_freq"], extra["dll"])
    return {
        "reference buffer": reference * closed,
        "DLL tap 0": dll * closed,
        "sampler kT/C": noise.sampled_white(extra["held_variance"] / kpd ** 2) * closed,
        "Gm pump": pump_density / average_gain ** 2 * closed,
        "filter resistor": np.interp(freq, filter_freq, filter_density) * (band_loop.kvco_hz / freq) ** 2 * error,
        "oscillator, white": osc_white * error,
        "oscillator, flicker": osc_flicker * error,
    }, source * closed


def main():
    header = setting("SIGNOFF_HEADER")
    netlist_path = setting("SIGNOFF_NETLIST")
    work = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
    decks = Decks(header, netlist_path, vdd)

    # The DLL line search and the skew run share nothing with the oscillator runs until the
    # plant is built, so they run beside them. That halves the bench's wall time on an idle
    # machine, where the planted filter fault reruns it at every corner.
    skew_chain = Chain(lambda: skew_runs(decks, work))

    # tuning curves
    coarse = [(code, v) for code in range(CODES) for v in COARSE_VCTRL]
    rows = tuning_rows(decks, work, coarse, "tuning_coarse")
    fine = fine_points(rows)
    if fine:
        rows = np.vstack([rows, tuning_rows(decks, work, fine, "tuning_fine")])
    bands = measure.bands_from_rows(rows[:, :3])
    reach = [band for band in bands if band.vctrl_for(TARGET_HZ) is not None]
    if not reach:
        raise BenchError(f"no band reaches {TARGET_HZ / 1e9} GHz")
    band_amplitude = {}
    for band in reach:
        mine = rows[rows[:, 0] == band.code]
        order = np.argsort(mine[:, 1])
        band_amplitude[band.code] = float(np.interp(band.vctrl_for(TARGET_HZ), mine[order, 1], mine[order, 3]))
    print(f"corner {corner}: bands {', '.join(str(b.code) for b in reach)} reach 3.2 GHz "
          "(transistors, oscillator runs)")

    # middle band for the sampler, kick and noise runs
    lock = min(reach, key=lambda band: abs(band.vctrl_for(TARGET_HZ) - 0.9))
    vlock = lock.vctrl_for(TARGET_HZ)
    voffset = lock.vctrl_for(TARGET_HZ + SAMPLER_OFFSET_HZ)
    if voffset is None:
        raise BenchError(f"band {lock.code} does not reach {TARGET_HZ + SAMPLER_OFFSET_HZ:g} Hz")
    mine = rows[rows[:, 0] == lock.code]
    order = np.argsort(mine[:, 1])
    tank_amplitude = float(np.interp(vlock, mine[order, 1], mine[order, 4]))

    run_ngspice(decks, work, "sampler", decks.sampler(lock.code, voffset, vlock))
    sampler = sampler_figures(raw.read(work / "sampler.raw"), vdd)
    # The held swing is taken against the tuning run's amplitude of the same band, since the
    # buffer's peaks in the sampler run carry the track switches' kicks.
    tuning_amplitude = float(np.interp(voffset, mine[order, 1], mine[order, 3]))
    sampler["track_gain"] = sampler["held_amplitude_v"] / tuning_amplitude
    print(f"sampler run, band {lock.code} at {sampler['frequency_hz'] / 1e9:.5f} GHz: buffer "
          f"{sampler['buffer_amplitude_v'] * 1e3:.1f} mV peak with the track kicks, {tuning_amplitude * 1e3:.1f} mV "
          f"in the tuning run, held slope {sampler['held_amplitude_v'] * 1e3:.1f} mV/rad at the crossing, track gain {sampler['track_gain']:.3f}, "
          f"pump pulse {sampler['pulse_s'] * 1e9:.3f} ns centred {sampler['loop_delay_s'] * 1e9:.3f} ns "
          "after the sample (transistors)")

    run_ngspice(decks, work, "window", decks.window(sampler["held_common_v"]))
    run_ngspice(decks, work, "static", decks.static(sampler["held_common_v"], vlock))
    static = static_figures(work)
    run_ngspice(decks, work, "filter", decks.filter(vlock))
    filters = filter_figures(work)
    r_ohm, c1_f, c2_f = filters["normal"]
    print(f"filter: R {r_ohm / 1e3:.2f} kohm, C1 {c1_f * 1e12:.2f} pF, "
          f"C2 {c2_f * 1e12:.2f} pF; in gear R {filters['gear'][0] / 1e3:.2f} kohm (transistors, AC run)")
    print(f"Gm {static['gm_s'] * 1e6:.2f} uS, gear ratio {static['gear_ratio']:.3f}, sweep "
          f"{static['sweep_a'] * 1e6:.2f} uA, preset {static['vpreset_v']:.3f} V, window "
          f"+-{static['window_v'] * 1e3:.1f} mV from the ladder (transistors, operating point)")
    print(f"pump current at the largest held voltage ({sampler['largest_held_v'] * 1e3:.0f} mV): "
          f"{sampler['largest_pump_a'] * 1e6:.2f} uA, against {static['gm_s'] * sampler['largest_held_v'] * 1e6:.2f} uA "
          "from the small-signal Gm (sampler run)")
    for code, name in ((0, "normal"), (1, "acquisition")):
        volts, amps = static["pump_curve"][code]
        print(f"pump curve, {name} gear: {amps[0] * 1e6:+.2f} uA at {volts[0] * 1e3:+.0f} mV, "
              f"{np.interp(-0.2, volts, amps) * 1e6:+.2f} uA at -200 mV, "
              f"{np.interp(0.2, volts, amps) * 1e6:+.2f} uA at +200 mV, {amps[-1] * 1e6:+.2f} uA at "
              f"{volts[-1] * 1e3:+.0f} mV; the plant takes this curve (transistors, DC sweep)")

    # DLL line and sampling skew
    control, coarse, fine = skew_chain.result()
    print("DLL line from rest: " + ", ".join(f"{c:.2f} V {d * 1e9:.3f} ns" for c, d in coarse)
          + "; with a pulse in flight: " + ", ".join(f"{c:.5f} V {d * 1e9:.4f} ns" for c, d in fine)
          + f"; control {control:.4f} V for one reference period (transistors, line runs)")
    timing = timing_figures(work, vdd)
    print_figure("sampling_skew_ps", timing["sampling_skew_s"] * 1e12)
    print_figure("worst_tap_error_ps", abs(timing["worst_tap_error_s"]) * 1e12)
    tap_error = np.array([0.0] + [timing["tap_errors"][tap] for tap in range(1, TAPS)])

    params = LoopParams(
        corner=corner, bands=bands,
        amplitude_v=min(band_amplitude.values()),
        track_gain=sampler["track_gain"],
        aux_amplitude_v=min(band_amplitude.values()) * sampler["track_gain"],
        window_hi_v=static["window_v"], window_lo_v=-static["window_v"],
        gm_s=static["gm_s"], gear_ratio=static["gear_ratio"], pulse_s=sampler["pulse_s"],
        r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, sweep_a=static["sweep_a"], vpreset_v=static["vpreset_v"],
        skew_s=timing["sampling_skew_s"], tap_error_s=tap_error, loop_delay_s=sampler["loop_delay_s"],
        band_amplitude_v=band_amplitude, pump_curve=static["pump_curve"])
    print_plant_inputs(params, timing)

    # loop figures of every band that can end a calibration
    rows_loop = loopmodel.band_figures(params)
    print("band  vctrl_V  gain_MHz/V  amp_mV  unity_MHz  bandwidth_MHz  margin_deg  stable (model)")
    for row in rows_loop:
        print(f"{row['code']:4d}  {row['vctrl_v']:7.3f}  {row['kvco_hz_per_v'] / 1e6:10.1f}  "
              f"{band_amplitude[row['code']] * 1e3:6.1f}  {row['unity_hz'] / 1e6:9.3f}  "
              f"{row['bandwidth_hz'] / 1e6:13.3f}  {row['phase_margin_deg']:10.2f}  {row['stable']}")
    worst_bw = loopmodel.worst_bandwidth(rows_loop)
    worst_pm = loopmodel.worst_phase_margin(rows_loop)
    lowest = min(rows_loop, key=lambda row: row["bandwidth_hz"])
    highest = max(rows_loop, key=lambda row: row["bandwidth_hz"])
    print(f"bandwidth lowest {lowest['bandwidth_hz'] / 1e6:.3f} MHz (band {lowest['code']}), highest "
          f"{highest['bandwidth_hz'] / 1e6:.3f} MHz (band {highest['code']}); the row takes band "
          f"{worst_bw['code']}, the one nearest an edge of 1 to 4 MHz or farthest outside, by ratio")
    print(f"worst band's gain: band {worst_bw['code']} {worst_bw['kvco_hz_per_v'] / 1e6:.1f} MHz/V (bandwidth), "
          f"band {worst_pm['code']} {worst_pm['kvco_hz_per_v'] / 1e6:.1f} MHz/V (phase margin)")
    if not all(row["stable"] for row in rows_loop):
        print("note: at least one band's sampled loop is unstable")

    # noise sources
    run_ngspice(decks, work, "track_noise", decks.track_noise(sampler["held_common_v"]))
    track_freq, track = density(work / "track_noise.dat")
    held_variance = float(np.trapezoid(track[:, 0], track_freq))
    run_ngspice(decks, work, "filter_noise", decks.filter_noise(vlock))
    filter_freq, filter_density = density(work / "filter_noise.dat")
    reference_log = run_ngspice(decks, work, "reference_noise", decks.reference_noise())
    ref_freq, ref = density(work / "reference_noise.dat", 2)
    slew = sampler["ref_slew_v_per_s"]
    reference = noise.timing_density(ref_freq, ref[:, 1], ref[:, 0], slew)
    gain_sq = ref[:, 0] / ref[:, 1]
    source_density = np.full_like(ref_freq, 4 * noise.BOLTZMANN * kelvin * 50.0)
    reference_source = noise.timing_density(ref_freq, source_density, source_density * gain_sq, slew)
    pump_freq, pump = density(work / "pump_noise.dat", 2)

    run_ngspice(decks, work, "dll_bias", decks.dll_bias(control))
    vp, vn = measure.read_rows(work / "dll_bias.dat", 2)[0]
    run_ngspice(decks, work, "dll_noise", decks.dll_noise(vp, vn))
    dll_freq, dll = density(work / "dll_noise.dat", 2)
    dll_timing = noise.timing_density(dll_freq, dll[:, 1], dll[:, 0], sampler["dll_ref_slew_v_per_s"])
    print(f"DLL held at {control:.3f} V for a 10 ns line; a copy of its lead-in inverter taken at its switching "
          "point, with the dll_ref edge's slew (transistors, .noise)")

    deck, kick_times = decks.kicks(lock.code, vlock, 1 / TARGET_HZ)
    run_ngspice(decks, work, "kicks", deck)
    kick_data = raw.read(work / "kicks.raw")
    edges = measure.crossings(kick_data["time"], kick_data["v(coil_p)"] - kick_data["v(coil_n)"])
    kick_thetas, kick_steps = noise.isf_from_kicks(kick_times, edges, KICK_CHARGE, before=KICK_WINDOW,
                                                   settle=KICK_SETTLE_PERIODS, after=KICK_WINDOW)
    sensitivity, thetas, kept = noise.isf_fit(kick_thetas, kick_steps)
    for theta, step in zip(kick_thetas[~kept], kick_steps[~kept]):
        print(f"kick at {theta:.2f} rad left out of the sensitivity fit: {step:.3g} rad/C")
    h_rms = float(np.sqrt(np.mean(sensitivity ** 2)))
    h_dc = float(np.mean(sensitivity))
    deck, point_thetas = decks.tank_noise(lock.code, vlock, tank_amplitude)
    run_ngspice(decks, work, "tank_noise", deck)
    tank_white, tank_flicker, tank_freq = [], [], None
    for k in range(CYCLE_POINTS):
        tank_freq, values = density(work / f"tank_noise_{k}.dat")
        white = at(tank_freq, values[:, 0], TARGET_HZ)
        tank_white.append(white)
        tank_flicker.append(np.maximum(values[:, 0] - white, 0))
    inductance, series = coil_values(decks.netlist)
    parallel = (2 * math.pi * TARGET_HZ * inductance) ** 2 / series
    coil_noise = 4 * noise.BOLTZMANN * kelvin / parallel
    white_eff, flicker_eff = noise.cyclostationary(thetas, sensitivity, point_thetas,
                                                   np.array(tank_white) + coil_noise, tank_flicker)
    print(f"oscillator: impulse sensitivity rms {h_rms:.4g} rad/C, mean {h_dc:.3g} rad/C from {kept.sum()} kicks; "
          f"devices {np.mean(tank_white):.3g} A^2/Hz at 3.2 GHz over {CYCLE_POINTS} bias points, coil loss "
          f"{coil_noise:.3g} A^2/Hz (transistors, transient and .noise)")

    extra = {
        "pump": (pump_freq, pump[:, 0]),
        "filter": (filter_freq, filter_density[:, 0]),
        "oscillator_white": white_eff,
        "oscillator_freq": tank_freq,
        "oscillator_flicker": flicker_eff,
        "reference_freq": ref_freq,
        "reference": reference,
        "reference_source": reference_source,
        "dll_freq": dll_freq,
        "dll": dll_timing,
        "held_variance": held_variance,
    }
    freq = np.logspace(4, math.log10(noise.BAND_HZ[1]), 400)
    worst = None
    for row in rows_loop:
        band = next(b for b in bands if b.code == row["code"])
        sources, source = noise_sources(params, row, loopmodel.band_loop(params, band), extra, freq)
        variance = {name: noise.integrate(freq, value) for name, value in sources.items()}
        total = noise.jitter_s(sum(variance.values()), TARGET_HZ)
        print(f"band {row['code']}: jitter {total * 1e15:.1f} fs rms (model)")
        if worst is None or total > worst[0]:
            worst = (total, row, sources, variance, source)
    total, row, sources, variance, source = worst
    print(f"jitter of band {row['code']}, 10 kHz to 50 MHz, an estimate from .noise, the impulse sensitivity "
          "and the loop model:")
    for name, value in variance.items():
        print(f"  {name:20s} {noise.jitter_s(value, TARGET_HZ) * 1e15:8.1f} fs  "
              f"{100 * value / sum(variance.values()):5.1f} % of the variance")
    print(f"  reference source's own 50 ohm, not in the row: "
          f"{noise.jitter_s(noise.integrate(freq, source), TARGET_HZ) * 1e15:.1f} fs")
    noise.plot_sources(freq, sources, work / "phase_noise.png",
                       f"leanlock phase noise by source, {corner}, band {row['code']} (model)")

    print_figure("bandwidth_mhz", worst_bw["bandwidth_hz"] / 1e6)
    print_figure("phase_margin_deg", worst_pm["phase_margin_deg"])
    print_figure("jitter_ps", total * 1e12)

    # acquisition from every start code, with the RTL around the per-cycle plant
    try:
        from model import acquisition
    except ImportError:
        acquisition = None
    if acquisition is None or not hasattr(acquisition, "calibrate_all"):
        print("acquisition: model.acquisition.calibrate_all is not there, so acquisition_us and "
              "uncorrected_starts are not given")
    else:
        try:
            result = acquisition.calibrate_all(params, work / "acquisition")
        except acquisition.AcquisitionError as error:
            raise BenchError(f"acquisition run failed: {error}") from None
        for key in ("worst_us", "uncorrected", "runs"):
            if key not in result:
                raise BenchError(f"calibrate_all gave no {key}")
        uncorrected = list(result["uncorrected"])
        print(f"acquisition: {len(result['runs'])} calibrations from every start code, start codes not "
              f"ending in true lock: {uncorrected or 'none'} (model, RTL in Icarus)")
        if "cpu_s" in result:
            print(f"acquisition run: {result['cpu_s']:.1f} s of CPU")
        if math.isfinite(result["worst_us"]):
            print_figure("acquisition_us", float(result["worst_us"]))
        else:
            print("acquisition: no calibration reached true lock, so there is no acquisition time")
        print_figure("uncorrected_starts", len(uncorrected))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"CPU time: {children.ru_utime + children.ru_stime:.0f} s in ngspice and Icarus, "
          f"{own.ru_utime + own.ru_stime:.0f} s in the model")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ParameterError, raw.RawFileError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
