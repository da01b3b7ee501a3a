#!/usr/bin/env python3
"""Schematic search for a form of CM2CMOS whose tail and toggle rows hold, and the fastest of them.

Each form is a subcircuit with the ports of CM2CMOS (AP AN Y VBN VDD VSS), driven by the extracted
DLY1 and biased by the extracted BIASREF (copies under build/study_cm2cmos/extracted), loading one
kit sg13g2_inv_1. Each form runs at each corner twice: with the wiring load and without it. Decks,
logs and one JSON file a run go under build/study_cm2cmos/; results.md is rebuilt from every run
whose deck matches the generator's present deck.

Usage, from the project's root:
  benches/study_cm2cmos_forms.py --list
  benches/study_cm2cmos_forms.py FORM [FORM ...] [--corners tt,ss,ff,ff132] [--workers N] [--wiring-only]
  benches/study_cm2cmos_forms.py all [--workers N]
  benches/study_cm2cmos_forms.py --report

Any ngspice output line with a failure pattern, a missing or repeated figure, or an exit status
other than zero stops the script with the form and corner. A form whose Y does not follow AP is
recorded as such, not stopped. The fast corners run with the wiring load only.
"""

import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/study_cm2cmos"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NGSPICE = KIT / "libs.tech/ngspice"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# lower case; any of these in ngspice's output fails the run
FAILURE_PATTERNS = ["error", "warning", "aborted", "fatal", "not found", "could not", "cannot",
                    "transient op", "interrupted", "timestep too small", "stepping failed",
                    "no simulations run"]

UNIT_UA = 10.0
VDSAT_SS = 0.302          # the unit tail device's Vdsat at ss, from the first study of forms
HIGH_IMPEDANCE_FF = 5.0   # pre-stage outputs, mirror and cascode nodes, OUT
DRIVEN_FF = 2.0           # each inverter output, Y included
TAIL_FF = 3.0

# rough sites, from the drawn CM2CMOS and DLY1
SITE_UM = 0.48
UNIT_TAIL_SITES = 5.6
FINGER_SITES = 2.0
DEVICE_SITES = 2.0        # ends and dummies of one multi-finger device
RPPD_HEAD_UM = 1.5        # both heads of one rppd row
MAX_SITES = 240

# the holding criteria
TAIL_LIMIT_PCT = 10.0
TAIL_AIM_SS_PCT = 7.0
TOGGLE_AIM_GHZ = 1.25
Y_LIMIT = 0.10            # of the supply
INVERTER_SHARE = 0.01     # inverters' static current against the nominal


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", 1.2, 25),
    "ss": Corner("ss", "mos_ss", "res_wcs", 1.08, 125),
    # the fast models at the nominal supply
    "ff": Corner("ff", "mos_ff", "res_bcs", 1.2, -40),
    # the kit's fast corner, as the CM2CMOS note ran it
    "ff132": Corner("ff132", "mos_ff", "res_bcs", 1.32, -40),
}


class Circuit:
    """One form's subcircuit, with its tails, wiring nodes and a rough size."""

    def __init__(self, name):
        self.name = name
        self.lines = []
        self.tails = {}
        self.high_impedance = []
        self.driven = ["Y"]
        self.fingers = 0
        self.n_band = 0.0
        self.r_band = 0.0
        self.pre = None          # the pre-stage's outputs, high with AP first
        self.probes = ["OUT"]    # single-ended nodes timed at half the supply

    def node(self, net, high_impedance=True):
        if high_impedance and net not in self.high_impedance:
            self.high_impedance.append(net)
        return net

    def tail(self, label, net, units):
        for index in range(units):
            self.lines.append(f"X{label}{index} {net} VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1")
        self.tails[net] = self.tails.get(net, 0) + units
        self.fingers += units
        self.n_band += UNIT_TAIL_SITES * units + DEVICE_SITES

    def nmos(self, label, drain, gate, source, width, fingers=1):
        if not 0.15 <= width <= 2.0:
            raise ValueError(f"{self.name}: NMOS {label} finger {width} um outside 0.15 to 2.0 um")
        for index in range(fingers):
            self.lines.append(f"X{label}{index} {drain} {gate} {source} VSS sg13_lv_nmos w={width}u l=0.13u ng=1")
        self.fingers += fingers
        self.n_band += FINGER_SITES * fingers + DEVICE_SITES

    def pmos(self, label, drain, gate, source, width, fingers=1):
        if not 0.4 <= width <= 2.0:
            raise ValueError(f"{self.name}: PMOS {label} finger {width} um outside 0.4 to 2.0 um")
        if gate in ("VSS", "VBN"):
            raise ValueError(f"{self.name}: PMOS {label} with its gate on {gate} is not drawn")
        for index in range(fingers):
            self.lines.append(f"X{label}{index} {drain} {gate} {source} VDD sg13_lv_pmos w={width}u l=0.13u ng=1")
        self.fingers += fingers
        self.r_band += FINGER_SITES * fingers + DEVICE_SITES

    def rppd(self, label, a, b, length, segments=1, parallel=1):
        """segments in series, in one row; parallel rows between the same nets"""
        if length < 0.5:
            raise ValueError(f"{self.name}: rppd {label} shorter than 0.5 um")
        for row in range(parallel):
            nets = [a] + [f"{label}_{row}_{k}" for k in range(1, segments)] + [b]
            for k in range(segments):
                self.lines.append(f"X{label}{row}_{k} {nets[k]} {nets[k + 1]} VDD rppd w=0.5u l={length}u")
            self.r_band += (segments * length + RPPD_HEAD_UM) / SITE_UM + DEVICE_SITES
        self.fingers += segments * parallel

    def inverter(self, label, source, output, nmos=(1, 1.0), pmos=(1, 1.5), stack=1):
        """NMOS sources on VSSI, whose zero-volt source reads the inverters' current"""
        for level in range(stack):
            drain = output if level == 0 else f"{label}_S{level}"
            below = "VSSI" if level == stack - 1 else f"{label}_S{level + 1}"
            self.nmos(f"{label}N{level}_", drain, source, below, nmos[1], nmos[0])
        self.pmos(f"{label}P", output, source, "VDD", pmos[1], pmos[0])
        if output != "Y":
            self.driven.append(output)

    def subcircuit(self, wiring):
        text = [f".subckt {self.name.upper()} AP AN Y VBN VDD VSS"]
        text += self.lines
        text.append("vinverters VSSI VSS 0")
        if wiring:
            for index, net in enumerate(self.high_impedance):
                text.append(f"CH{index} {net} VSS {HIGH_IMPEDANCE_FF}f")
            for index, net in enumerate(self.driven):
                text.append(f"CD{index} {net} VSS {DRIVEN_FF}f")
            for index, net in enumerate(self.tails):
                text.append(f"CT{index} {net} VSS {TAIL_FF}f")
        text.append(f".ends {self.name.upper()}")
        return "\n".join(text) + "\n"

    @property
    def units(self):
        return sum(self.tails.values())

    @property
    def sites(self):
        return max(self.n_band, self.r_band)


# forms

def pre_mirror(name, pre_units=8, pre_switch=(2, 0.8), pre_load=3.43, units=24, out_switch=(8, 1.0),
               diode_switch=(8, 1.0), diode=(8, 1.0), copy=(8, 1.0), degeneration=None, cascode=None,
               anchor=None, kick=None, inverter=((1, 1.0), (1, 1.5)), stack=1):
    """A pre-stage into a pair with a PMOS mirror, the diode on the AN side, one inverter.

    degeneration: ("rppd", length, parallel) or ("pmos", fingers, width), between VDD and the
    diode's sources; the PMOS has its gate on the diode, so it is the upper half of a stack.
    cascode: ("diode" or "both", fingers, width), NMOS with the gate on VDD above the switches.
    anchor: (fingers, width[, gate]), NMOS from the diode to the converter's tail, gate on VDD unless named.
    kick: (fingers, width), a PMOS capacitor from PP (source and drain) to the diode (gate).
    """
    c = Circuit(name)
    # pre-stage: PP is high with AP
    if pre_units:
        c.pre = ("PP", "PN")
        c.tail("T1_", c.node("TAIL1", False), pre_units)
        c.nmos("SP1_", c.node("PN"), "AP", "TAIL1", pre_switch[1], pre_switch[0])
        c.nmos("SN1_", c.node("PP"), "AN", "TAIL1", pre_switch[1], pre_switch[0])
        c.rppd("RP", "VDD", "PP", pre_load)
        c.rppd("RN", "VDD", "PN", pre_load)
        high, low = "PP", "PN"
    else:
        high, low = "AP", "AN"
    c.tail("T2_", c.node("TAIL2", False), units)
    out_drain, diode_drain = c.node("OUT"), c.node("DIODE")
    if cascode:
        side, fingers, width = cascode
        diode_drain = c.node("CD")
        c.nmos("KD", "DIODE", "VDD", "CD", width, fingers)
        if side == "both":
            out_drain = c.node("CO")
            c.nmos("KO", "OUT", "VDD", "CO", width, fingers)
    c.nmos("SP2_", out_drain, high, "TAIL2", out_switch[1], out_switch[0])
    c.nmos("SN2_", diode_drain, low, "TAIL2", diode_switch[1], diode_switch[0])
    if anchor:
        c.nmos("AD", "DIODE", anchor[2] if len(anchor) > 2 else "VDD", "TAIL2", anchor[1], anchor[0])
    diode_source = "VDD"
    if degeneration:
        diode_source = c.node("DS")
        if degeneration[0] == "rppd":
            c.rppd("RD", "VDD", "DS", degeneration[1], parallel=degeneration[2])
        else:
            c.pmos("PS", "DS", "DIODE", "VDD", degeneration[2], degeneration[1])
    c.pmos("PD", "DIODE", "DIODE", diode_source, diode[1], diode[0])
    c.pmos("PC", "OUT", "DIODE", "VDD", copy[1], copy[0])
    if kick:
        # PP sits about 0.5 V over the diode, so the channel is inverted and couples the two;
        # PP's edges move the mirror's gate the way OUT must go
        c.pmos("K", "PP", "DIODE", "PP", kick[1], kick[0])
    c.inverter("I", "OUT", "Y", inverter[0], inverter[1], stack)
    return c


FORMS = {}


def form(name, about, **sizes):
    FORMS[name] = (about, lambda: pre_mirror(name, **sizes))


form("pre8_half_mirror24", "the best form of the study of tapered forms: pre-stage 8I, switches 2 x 0.8, rppd 1 x l 3.43; "
     "24I pair, switches 8 x 1.0; PMOS mirror 8 x 1.0; inverter 1.0 / 1.5")

# (a) a source-degenerated mirror diode, so that the copy side gains drive
form("degen_rppd05", "baseline, diode sources on one rppd l 0.5 to VDD", degeneration=("rppd", 0.5, 1))
form("degen_rppd10", "baseline, diode sources on one rppd l 1.0 to VDD", degeneration=("rppd", 1.0, 1))
form("degen_rppd20", "baseline, diode sources on one rppd l 2.0 to VDD", degeneration=("rppd", 2.0, 1))
form("degen_pmos8", "baseline, diode sources on a PMOS 8 x 1.0 with its gate on the diode (a stack)",
     degeneration=("pmos", 8, 1.0))
form("degen_pmos4", "baseline, diode sources on a PMOS 4 x 1.0 with its gate on the diode (a stack)",
     degeneration=("pmos", 4, 1.0))

# (b) a cascode on the diode side
form("cascode_diode8", "baseline, NMOS cascode 8 x 1.0 (gate VDD) between the diode and its switch",
     cascode=("diode", 8, 1.0))
form("cascode_diode4", "baseline, NMOS cascode 4 x 1.0 (gate VDD) between the diode and its switch",
     cascode=("diode", 4, 1.0))
form("cascode_both8", "baseline, NMOS cascodes 8 x 1.0 (gate VDD) above both switches", cascode=("both", 8, 1.0))

# (c) forms of this study
form("ratio_d4c8", "baseline, mirror diode 4 x 1.0, copy 8 x 1.0", diode=(4, 1.0))
form("ratio_d6c8", "baseline, mirror diode 6 x 1.0, copy 8 x 1.0", diode=(6, 1.0))
form("ratio_d8c12", "baseline, mirror diode 8 x 1.0, copy 12 x 1.0", copy=(12, 1.0))
form("asym_s12", "baseline, diode-side switch 12 x 1.0, output-side 8 x 1.0", diode_switch=(12, 1.0))
form("anchor2", "baseline, NMOS 2 x 1.0 from the diode to the converter's tail, gate VDD", anchor=(2, 1.0))
form("anchor4", "baseline, NMOS 4 x 1.0 from the diode to the converter's tail, gate VDD", anchor=(4, 1.0))
form("stack_inv", "baseline, inverter NMOS two 1.0 in series", stack=2)
form("stack_inv2", "baseline, inverter NMOS two 2.0 in series", inverter=((1, 2.0), (1, 1.5)), stack=2)

# wider converter switches: less overdrive, so the half swing steers more and the tail node rises
form("sw15", "baseline, converter switches 8 x 1.5", out_switch=(8, 1.5), diode_switch=(8, 1.5))
form("sw20", "baseline, converter switches 8 x 2.0", out_switch=(8, 2.0), diode_switch=(8, 2.0))
form("sw20_m6", "sw20, mirror 6 x 1.0", out_switch=(8, 2.0), diode_switch=(8, 2.0), diode=(6, 1.0), copy=(6, 1.0))
form("sw20_m8x07", "sw20, mirror 8 x 0.7", out_switch=(8, 2.0), diode_switch=(8, 2.0), diode=(8, 0.7),
     copy=(8, 0.7))
form("sw20_pre16", "sw20, pre-stage switches 2 x 1.6", out_switch=(8, 2.0), diode_switch=(8, 2.0),
     pre_switch=(2, 1.6))
form("inv074", "baseline, inverter 0.74 / 1.5", inverter=((1, 0.74), (1, 1.5)))
form("inv_p3", "baseline, inverter 1.0 / 2 x 1.5", inverter=((1, 1.0), (2, 1.5)))
form("m6", "baseline, mirror 6 x 1.0", diode=(6, 1.0), copy=(6, 1.0))
form("pre_l29", "baseline, pre-stage rppd l 2.9", pre_load=2.9)
form("pre_l40", "baseline, pre-stage rppd l 4.0", pre_load=4.0)

# the tail margin of (a) and (c) spent on a larger pre-stage swing
for load in (4.5, 5.5):
    tag = f"{load:.1f}".replace(".", "")
    form(f"degen05_pre{tag}", f"degen_rppd05, pre-stage rppd l {load}", degeneration=("rppd", 0.5, 1), pre_load=load)
    form(f"degen10_pre{tag}", f"degen_rppd10, pre-stage rppd l {load}", degeneration=("rppd", 1.0, 1), pre_load=load)
    form(f"ratio68_pre{tag}", f"ratio_d6c8, pre-stage rppd l {load}", diode=(6, 1.0), pre_load=load)
    form(f"sw15_pre{tag}", f"sw15, pre-stage rppd l {load}", out_switch=(8, 1.5), diode_switch=(8, 1.5),
         pre_load=load)
    form(f"anchor2_pre{tag}", f"anchor2, pre-stage rppd l {load}", anchor=(2, 1.0), pre_load=load)

# units moved from the converter to the pre-stage: a larger swing at the same load, so the same RC
form("p12c20", "pre-stage 12I, switches 2 x 1.2, rppd l 3.43; 20I pair, switches 8 x 1.0; mirror 8 x 1.0",
     pre_units=12, pre_switch=(2, 1.2), units=20)
form("p12c20_d6", "p12c20, mirror diode 6 x 1.0, copy 8 x 1.0", pre_units=12, pre_switch=(2, 1.2), units=20,
     diode=(6, 1.0))
form("p12c20_rppd05", "p12c20, diode sources on one rppd l 0.5", pre_units=12, pre_switch=(2, 1.2), units=20,
     degeneration=("rppd", 0.5, 1))
form("p12c20_l26", "p12c20, pre-stage rppd l 2.6", pre_units=12, pre_switch=(2, 1.2), units=20, pre_load=2.6)
form("p16c16", "pre-stage 16I, switches 2 x 1.6, rppd l 2.6; 16I pair, switches 6 x 1.0; mirror 6 x 1.0",
     pre_units=16, pre_switch=(2, 1.6), pre_load=2.6, units=16, out_switch=(6, 1.0), diode_switch=(6, 1.0),
     diode=(6, 1.0), copy=(6, 1.0))
form("p16c16_d4", "p16c16, mirror diode 4 x 1.0, copy 6 x 1.0", pre_units=16, pre_switch=(2, 1.6), pre_load=2.6,
     units=16, out_switch=(6, 1.0), diode_switch=(6, 1.0), diode=(4, 1.0), copy=(6, 1.0))
P16 = dict(pre_units=16, pre_switch=(2, 1.6), pre_load=2.6, units=16, out_switch=(6, 1.0), diode_switch=(6, 1.0),
           diode=(6, 1.0), copy=(6, 1.0))


def p16(**changes):
    return {**P16, **changes}


form("p16c16_l20", "p16c16, pre-stage rppd l 2.0", **p16(pre_load=2.0))
form("p16c16_l23", "p16c16, pre-stage rppd l 2.3", **p16(pre_load=2.3))
form("p16c16_sw15", "p16c16, converter switches 6 x 1.5", **p16(out_switch=(6, 1.5), diode_switch=(6, 1.5)))
form("p16c16_sw8", "p16c16, converter switches 8 x 1.0", **p16(out_switch=(8, 1.0), diode_switch=(8, 1.0)))
form("p16c16_m8", "p16c16, mirror 8 x 1.0", **p16(diode=(8, 1.0), copy=(8, 1.0)))
P20 = dict(pre_units=20, pre_switch=(2, 2.0), pre_load=2.0, units=12, out_switch=(4, 1.0), diode_switch=(4, 1.0),
           diode=(4, 1.0), copy=(4, 1.0))


def p20(**changes):
    return {**P20, **changes}


form("p20c12", "pre-stage 20I, switches 2 x 2.0, rppd l 2.0; 12I pair, switches 4 x 1.0; mirror 4 x 1.0", **P20)
form("p20c12_l17", "p20c12, pre-stage rppd l 1.7", **p20(pre_load=1.7))
form("p20c12_sw15", "p20c12, converter switches 4 x 1.5", **p20(out_switch=(4, 1.5), diode_switch=(4, 1.5)))
form("p20c12_d3", "p20c12, mirror diode 3 x 1.0, copy 4 x 1.0", **p20(diode=(3, 1.0)))
form("p20c12_rppd05", "p20c12, diode sources on one rppd l 0.5", **p20(degeneration=("rppd", 0.5, 1)))
form("p20c12_inv", "p20c12, inverter 0.74 / 1.12", **p20(inverter=((1, 0.74), (1, 1.12))))
form("p24c8", "pre-stage 24I, switches 3 x 1.6, rppd l 1.6; 8I pair, switches 3 x 1.0; mirror 3 x 1.0; "
     "inverter 0.74 / 1.12", pre_units=24, pre_switch=(3, 1.6), pre_load=1.6, units=8, out_switch=(3, 1.0),
     diode_switch=(3, 1.0), diode=(3, 1.0), copy=(3, 1.0), inverter=((1, 0.74), (1, 1.12)))
form("p16c16_l20_d5", "p16c16, pre-stage rppd l 2.0, mirror diode 5 x 1.0, copy 6 x 1.0",
     **p16(pre_load=2.0, diode=(5, 1.0)))
form("p16c16_l20_inv", "p16c16, pre-stage rppd l 2.0, inverter 0.74 / 1.12",
     **p16(pre_load=2.0, inverter=((1, 0.74), (1, 1.12))))

# An anchor gated by Y holds the tail node with AP high, is off while OUT falls and on while OUT
# rises. One gated by OUT is off with AP high and regenerates on both edges.
for base, sizes in (("pre8_half_mirror24", {}), ("p16c16_l20", p16(pre_load=2.0)), ("p20c12", P20)):
    short = {"pre8_half_mirror24": "base"}.get(base, base)
    for fingers, width in ((1, 0.5), (1, 1.0), (2, 1.0)):
        tag = f"{fingers}x{width:.1f}".replace(".", "")
        form(f"{short}_yanchor{tag}", f"{base}, NMOS {fingers} x {width} from the diode to the converter's tail, "
             "gate Y", **sizes, anchor=(fingers, width, "Y"))
    form(f"{short}_oanchor1x05", f"{base}, NMOS 1 x 0.5 from the diode to the converter's tail, gate OUT",
         **sizes, anchor=(1, 0.5, "OUT"))

# around p20c12
form("p20c12_inv1020", "p20c12, inverter 1.0 / 2.0", **p20(inverter=((1, 1.0), (1, 2.0))))
form("p20c12_inv1520", "p20c12, inverter 1.5 / 2.0", **p20(inverter=((1, 1.5), (1, 2.0))))
form("p20c12_pre16", "p20c12, pre-stage switches 2 x 1.6", **p20(pre_switch=(2, 1.6)))
form("p20c12_sw5", "p20c12, converter switches 5 x 1.0", **p20(out_switch=(5, 1.0), diode_switch=(5, 1.0)))
form("p20c12_m5", "p20c12, mirror 5 x 1.0", **p20(diode=(5, 1.0), copy=(5, 1.0)))
form("p18c14", "pre-stage 18I, switches 2 x 1.8, rppd l 2.2; 14I pair, switches 5 x 1.0; mirror 5 x 1.0",
     pre_units=18, pre_switch=(2, 1.8), pre_load=2.2, units=14, out_switch=(5, 1.0), diode_switch=(5, 1.0),
     diode=(5, 1.0), copy=(5, 1.0))
form("p20c12_l17_yanchor1x05", "p20c12, pre-stage rppd l 1.7, NMOS 1 x 0.5 from the diode to the converter's "
     "tail, gate Y", **p20(pre_load=1.7, anchor=(1, 0.5, "Y")))
form("p20c12_sw15_yanchor1x05", "p20c12, converter switches 4 x 1.5, NMOS 1 x 0.5 from the diode to the "
     "converter's tail, gate Y", **p20(out_switch=(4, 1.5), diode_switch=(4, 1.5), anchor=(1, 0.5, "Y")))

INVERTER_1020 = ((1, 1.0), (1, 2.0))
YANCHOR = (1, 0.5, "Y")
form("p20c12_inv1020_yanchor1x05", "p20c12, inverter 1.0 / 2.0, NMOS 1 x 0.5 from the diode to the converter's "
     "tail, gate Y", **p20(inverter=INVERTER_1020, anchor=YANCHOR))
form("p20c12_inv1020_l17", "p20c12, inverter 1.0 / 2.0, pre-stage rppd l 1.7",
     **p20(inverter=INVERTER_1020, pre_load=1.7))
form("p20c12_inv1020_l17_yanchor1x05", "p20c12, inverter 1.0 / 2.0, pre-stage rppd l 1.7, NMOS 1 x 0.5 from the "
     "diode to the converter's tail, gate Y", **p20(inverter=INVERTER_1020, pre_load=1.7, anchor=YANCHOR))
form("p20c12_inv0720", "p20c12, inverter 0.74 / 2.0", **p20(inverter=((1, 0.74), (1, 2.0))))
form("p20c12_inv1030", "p20c12, inverter 1.0 / 2 x 1.5", **p20(inverter=((1, 1.0), (2, 1.5))))
form("p16c16_l20_inv1020_yanchor1x05", "p16c16, pre-stage rppd l 2.0, inverter 1.0 / 2.0, NMOS 1 x 0.5 from the "
     "diode to the converter's tail, gate Y", **p16(pre_load=2.0, inverter=INVERTER_1020, anchor=YANCHOR))
form("p20c12_inv1020_stack", "p20c12, inverter NMOS two 2.0 in series, PMOS 2.0",
     **p20(inverter=((1, 2.0), (1, 2.0)), stack=2))
form("p20c12_inv1020_l17_yanchor1x05_stack", "p20c12_inv1020_l17_yanchor1x05 with the inverter's NMOS two 2.0 in "
     "series", **p20(inverter=((1, 2.0), (1, 2.0)), stack=2, pre_load=1.7, anchor=YANCHOR))

# cause 2: the pre-stage's edge, coupled onto the mirror's gate, adds to the tail's current on OUT
for base, sizes in (("p16c16_l20", p16(pre_load=2.0)), ("p20c12", P20)):
    for fingers in (2, 4, 8):
        form(f"{base}_kick{fingers}", f"{base}, PMOS capacitor {fingers} x 2.0 from PP to the diode", **sizes,
             kick=(fingers, 2.0))


def ensure_extracted():
    """Copies of the driver and bias, taken once so that a rebuild of build/ leaves the study alone"""
    folder = WORK / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in ("DLY1", "BIASREF"):
        copy = folder / f"{cell}.spice"
        if not copy.exists():
            shutil.copyfile(ROOT / f"build/extracted/{cell}.spice", copy)
    return folder


def control(circuit, corner, wiring):
    tails = list(circuit.tails)
    # DC: an operating point with AP low, then one with the input's offset (estaten follows
    # vstatep) at AP high. Each op goes straight to gmin stepping (.option noopiter); a dc sweep
    # ignores that option and its plain Newton start drove the rppd models past their vmax at ff.
    dc = ["let dc_{state}_y = v(y)", "let dc_{state}_ground = i(vground)",
          "let dc_{state}_inverters = i(v.xdut.vinverters)", "let dc_{state}_supply = i(vconverter)",
          "let dc_{state}_out = v(xdut.out)", "let dc_{state}_offset = v(statep)"]
    dc += [f"let dc_{{state}}_{net.lower()} = v(xdut.{net.lower()})" for net in tails]
    lines = ["set num_threads=1"]
    for state, offset in (("low", "0"), ("high", "0.3")):
        # each op makes a plot of its own, so each state prints before the next
        lines += [f"alter vstatep = {offset}", "op"]
        lines += [line.format(state=state) for line in dc]
        lines.append("print " + " ".join(line.split()[1].format(state=state) for line in dc))
    lines.append("alter vstatep = 0")

    # the bench's slow period: reads 1.95 ns after each edge, delays from the first two edges
    lines += ["tran 1p 4.2n 0 1p", "let rail = vecmax(v(vdd))"]
    reads = {"y": "v(y)", "ground": "i(vground)", "inverters": "i(v.xdut.vinverters)",
             "supply": "i(vconverter)"}
    reads.update({net.lower(): f"v(xdut.{net.lower()})" for net in tails})
    for key, vector in reads.items():
        lines.append(f"meas tran high_{key} find {vector} at=2.15n")
        lines.append(f"meas tran low_{key} find {vector} at=4.15n")
    # Y must follow AP for the delays to exist; a form that does not is a result, not a failure
    lines += ["meas tran start_y find v(y) at=0.15n",
              "let y_follows = (start_y lt rail / 2) * (high_y gt rail / 2) * (low_y lt rail / 2)",
              "print y_follows", "if y_follows",
              "let input = v(ap) - v(an)", "let output = v(y) - rail / 2",
              "meas tran in_rise when input=0 rise=1", "meas tran out_rise when output=0 rise=1",
              "meas tran in_fall when input=0 fall=1", "meas tran out_fall when output=0 fall=1",
              "let delay_rise_ps = (out_rise - in_rise) * 1e12",
              "let delay_fall_ps = (out_fall - in_fall) * 1e12",
              "print delay_rise_ps delay_fall_ps"]
    # stages: the first crossing follows AP's rise, the second its fall
    for label, expression in stages(circuit):
        lines += [f"let stage = {expression}",
                  f"meas tran {label}_0 find stage at=0.15n",
                  f"meas tran {label}_1 find stage at=2.15n",
                  f"meas tran {label}_2 find stage at=4.15n",
                  f"let stage_{label}_crosses = (({label}_0 * {label}_1) lt 0) * (({label}_1 * {label}_2) lt 0)",
                  f"print stage_{label}_crosses",
                  f"if stage_{label}_crosses",
                  f"  meas tran {label}_first when stage=0 cross=1",
                  f"  meas tran {label}_second when stage=0 cross=2",
                  f"  let stage_{label}_rise_ps = ({label}_first - in_rise) * 1e12",
                  f"  let stage_{label}_fall_ps = ({label}_second - in_fall) * 1e12",
                  f"  print stage_{label}_rise_ps stage_{label}_fall_ps",
                  "end"]

    if wiring:
        # the bench's bisection, counting the rates that passed and failed; the counts are shell
        # variables, because each tran starts a plot that hides the vectors of the last
        lines += ["set low = 0.5e9", "set high = 8e9", "set passes = 0", "set misses = 0",
                  "repeat 8",
                  "  let rate = sqrt($low * $high)", '  set rate = "$&rate"',
                  "  let stop = 0.2e-9 + 16 / rate", "  let from = stop - 2 / rate",
                  "  let resolution = 0.01 / rate",
                  '  set stop = "$&stop"', '  set from = "$&from"', '  set resolution = "$&resolution"',
                  "  alterparam rate = $rate", "  reset", "  tran $resolution $stop 0 $resolution",
                  "  let rail = vecmax(v(vdd))",
                  "  meas tran top max v(y) from=$from to=$stop",
                  "  meas tran bottom min v(y) from=$from to=$stop",
                  "  let full = (top ge 0.9 * rail) * (bottom le 0.1 * rail)",
                  "  if full", "    set low = $rate", "    let count = $passes + 1", '    set passes = "$&count"',
                  "  else", "    set high = $rate", "    let count = $misses + 1", '    set misses = "$&count"', "  end",
                  "end",
                  "let toggle_ghz = $low / 1e9", "let toggle_passes = $passes", "let toggle_misses = $misses",
                  "print toggle_ghz toggle_passes toggle_misses"]
        # 1 GHz: the converter's mean supply and Y's duty cycle over the last two periods
        lines += ["alterparam rate = 1e9", "reset", "tran 10p 16.2n 0 10p",
                  "let rail = vecmax(v(vdd))",
                  "meas tran supply_1ghz avg i(vconverter) from=14.2n to=16.2n",
                  "meas tran top max v(y) from=14.2n to=16.2n",
                  "meas tran bottom min v(y) from=14.2n to=16.2n",
                  "let swing_1ghz = (top ge 0.9 * rail) * (bottom le 0.1 * rail)",
                  "let supply_1ghz_ua = supply_1ghz * -1e6",
                  "print swing_1ghz supply_1ghz_ua",
                  "if swing_1ghz",
                  "  let output = v(y) - rail / 2",
                  "  meas tran last_rise when output=0 rise=last",
                  "  meas tran last_fall when output=0 fall=last",
                  "  let high_time = last_fall - last_rise",
                  "  let high_time = high_time + (high_time lt 0) * 1e-9",
                  "  let duty_1ghz_pct = high_time * 1e9 * 100",
                  "  print duty_1ghz_pct",
                  "end"]
    lines.append("end")
    return "\n".join(lines) + "\n"


def stages(circuit):
    found = []
    if circuit.pre:
        found.append(("pre", f"v(xdut.{circuit.pre[0].lower()}) - v(xdut.{circuit.pre[1].lower()})"))
    found += [(probe.lower(), f"v(xdut.{probe.lower()}) - rail / 2") for probe in circuit.probes]
    return found


def deck(circuit, corner, wiring, extracted):
    models = NGSPICE / "models"
    load = "with the wiring load" if wiring else "without wiring"
    text = [f"CM2CMOS form {circuit.name}, {corner.name}, {load}",
            f".lib {models / 'cornerMOSlv.lib'} {corner.mos}",
            f".lib {models / 'cornerRES.lib'} {corner.res}",
            f".temp {corner.temp}",
            "* Straight to gmin stepping: at ff a plain Newton start overshoots and the rppd models",
            "* print vmax warnings on their way to the same operating point",
            ".option noopiter",
            f".include {extracted / 'DLY1.spice'}",
            f".include {extracted / 'BIASREF.spice'}",
            f".include {STDCELL}",
            f".param vdd={corner.vdd}",
            ".param rate=0.25e9", ".param start=0.2n", ".param edge=10p", "",
            circuit.subcircuit(wiring),
            "vsupply VDD 0 {vdd}",
            "* the converter's own supply, so that its current reads alone",
            "vconverter VDC 0 {vdd}",
            "iref VDD IREF 10u",
            "xbias IREF VBN VDD 0 BIASREF",
            "vground GROUND 0 0",
            "* AP low first; vstatep, and estaten with it, shift the DC operating point to AP high",
            "vinp INP STATEP PULSE({vdd-0.3} {vdd} {start} {edge} {edge} {0.5/rate-edge} {1/rate})",
            "vstatep STATEP 0 0",
            "vinn INN STATEN PULSE({vdd} {vdd-0.3} {start} {edge} {edge} {0.5/rate-edge} {1/rate})",
            "estaten STATEN 0 STATEP 0 -1",
            "xdriver INP INN AP AN VBN VDD 0 DLY1",
            f"xdut AP AN Y VBN VDC GROUND {circuit.name.upper()}",
            "xload Z Y VDD 0 sg13g2_inv_1", "",
            ".control", control(circuit, corner, wiring).rstrip(), ".endc", ".end"]
    return "\n".join(text) + "\n"


def required(circuit):
    names = ["y_follows"]
    keys = ["y", "ground", "inverters", "supply"] + [net.lower() for net in circuit.tails]
    for state in ("low", "high"):
        names += [f"dc_{state}_{key}" for key in keys + ["out", "offset"]]
        names += [f"{state}_{key}" for key in keys]
    return names


def parse(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                number = float(words[2])
            except ValueError:
                number = math.nan
            values.setdefault(words[0].lower(), []).append(number)
    return values


class RunFailure(Exception):
    pass


def run(name, corner_name, wiring, extracted):
    circuit = FORMS[name][1]()
    corner = CORNERS[corner_name]
    label = f"{name}_{corner_name}_{'wire' if wiring else 'bare'}"
    decks = WORK / "decks"
    text = deck(circuit, corner, wiring, extracted)
    (decks / f"{label}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=decks, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (decks / f"{label}.log").write_text(log)
    where = f"form {name}, corner {corner_name}, {'with' if wiring else 'without'} wiring"
    bad = [line.strip() for line in log.splitlines()
           if not line.lower().startswith("circuit:") and any(p in line.lower() for p in FAILURE_PATTERNS)]
    if result.returncode != 0 or bad:
        raise RunFailure(f"{where}: ngspice exit {result.returncode}: {' | '.join(bad[:3])} "
                         f"(log {decks / label}.log)")
    values = parse(result.stdout)
    figures = {}

    def take(key):
        found = values.get(key, [])
        if len(found) != 1 or not math.isfinite(found[0]):
            raise RunFailure(f"{where}: figure {key} found {len(found)} times {found} (log {decks / label}.log)")
        figures[key] = found[0]

    for key in required(circuit):
        take(key)
    if abs(figures["dc_low_offset"]) > 1e-9 or abs(figures["dc_high_offset"] - 0.3) > 1e-9:
        raise RunFailure(f"{where}: the DC offsets were {figures['dc_low_offset']} to "
                         f"{figures['dc_high_offset']} V, not 0 and 0.3 V")
    if figures["y_follows"] == 1:
        take("delay_rise_ps")
        take("delay_fall_ps")
        for stage, _ in stages(circuit):
            take(f"stage_{stage}_crosses")
            if figures[f"stage_{stage}_crosses"] == 1:
                take(f"stage_{stage}_rise_ps")
                take(f"stage_{stage}_fall_ps")
        if wiring:
            for key in ("toggle_ghz", "toggle_passes", "toggle_misses", "swing_1ghz", "supply_1ghz_ua"):
                take(key)
            if figures["swing_1ghz"] == 1:
                take("duty_1ghz_pct")
    for key in values:
        if key.startswith(("delay_", "stage_", "toggle_", "duty_")) and key not in figures:
            raise RunFailure(f"{where}: figure {key} printed but not expected")
    record = {"form": name, "corner": corner_name, "wiring": wiring,
              "deck_sha256": hashlib.sha256(text.encode()).hexdigest(), "figures": figures}
    (WORK / "runs" / f"{label}.json").write_text(json.dumps(record, indent=1))
    return label


def current(name, corner_name, wiring, extracted):
    """A run's figures if its deck is the generator's present one"""
    label = f"{name}_{corner_name}_{'wire' if wiring else 'bare'}"
    path = WORK / "runs" / f"{label}.json"
    if not path.exists():
        return None
    record = json.loads(path.read_text())
    text = deck(FORMS[name][1](), CORNERS[corner_name], wiring, extracted)
    if record["deck_sha256"] != hashlib.sha256(text.encode()).hexdigest():
        return None
    return record["figures"]


# report

def fmt(value, digits=0):
    return f"{value:.{digits}f}"


def toggle_text(figures):
    rate = figures["toggle_ghz"]
    if figures["toggle_passes"] == 0:
        return "< 0.50"
    if figures["toggle_misses"] == 0:
        return f"> {rate:.2f}"
    return f"{rate:.2f}"


def toggle_floor(figures):
    return 0.0 if figures["toggle_passes"] == 0 else figures["toggle_ghz"]


def summary(name, extracted, corners=("tt", "ss")):
    circuit = FORMS[name][1]()
    nominal = circuit.units * UNIT_UA * 1e-6
    rows = {}
    for corner_name in corners:
        wire = current(name, corner_name, True, extracted)
        bare = current(name, corner_name, False, extracted) if corner_name in ("tt", "ss") else {"y_follows": 1}
        if wire is None or bare is None:
            return None
        vdd = CORNERS[corner_name].vdd
        row = {"wire": wire, "bare": bare, "vdd": vdd}
        row["tail_pct"] = {s: (wire[f"{s}_ground"] / nominal - 1) * 100 for s in ("high", "low")}
        row["dc_tail_pct"] = {s: (wire[f"dc_{s}_ground"] / nominal - 1) * 100 for s in ("high", "low")}
        row["inverters_ua"] = {s: wire[f"dc_{s}_inverters"] * 1e6 for s in ("high", "low")}
        row["y_off_mv"] = {"high": (vdd - wire["dc_high_y"]) * 1e3, "low": wire["dc_low_y"] * 1e3}
        follows = wire["y_follows"] == 1 and bare.get("y_follows", 1) == 1
        row["worse"] = max(wire["delay_rise_ps"], wire["delay_fall_ps"]) if follows else None
        rows[corner_name] = row
    return circuit, rows


def holds(circuit, rows):
    """reasons a form fails the study's criteria, empty when it holds"""
    misses = []
    nominal_ua = circuit.units * UNIT_UA
    for corner_name, row in rows.items():
        if row["worse"] is None:
            misses.append(f"Y does not follow AP at {corner_name}")
            continue
        for state, value in row["tail_pct"].items():
            if abs(value) > TAIL_LIMIT_PCT:
                misses.append(f"ground {value:+.1f} % with AP {state} at {corner_name}")
        for state, value in row["dc_tail_pct"].items():
            if abs(value) > TAIL_LIMIT_PCT:
                misses.append(f"ground at DC {value:+.1f} % with AP {state} at {corner_name}")
        if toggle_floor(row["wire"]) < TOGGLE_AIM_GHZ:
            misses.append(f"toggle {toggle_text(row['wire'])} GHz at {corner_name}")
        for state, value in row["y_off_mv"].items():
            if value > Y_LIMIT * row["vdd"] * 1e3:
                misses.append(f"Y {value:.0f} mV off its rail with AP {state} at {corner_name}")
        for state, value in row["inverters_ua"].items():
            if value > INVERTER_SHARE * nominal_ua:
                misses.append(f"inverters {value:.1f} uA with AP {state} at {corner_name}")
    return misses


def delays(figures):
    if figures["y_follows"] != 1:
        return "Y does not follow AP"
    return f"{fmt(figures['delay_rise_ps'])} / {fmt(figures['delay_fall_ps'])}"


def pair(values, digits=1, sign=True):
    form_ = f"{{:{'+' if sign else ''}.{digits}f}}"
    return f"{form_.format(values['high'])} / {form_.format(values['low'])}"


def nodes(circuit, figures):
    return "; ".join(f"{net} {figures[f'dc_high_{net.lower()}']:.3f} / {figures[f'dc_low_{net.lower()}']:.3f}"
                     for net in circuit.tails)


def report(extracted):
    lines = ["# CM2CMOS forms: tail, toggle and delay", "",
             "Written by `benches/study_cm2cmos_forms.py` from the runs whose deck matches the generator.",
             "Schematic only, driven by copies of the extracted DLY1 and BIASREF (sha256 "
             f"{digest(extracted / 'DLY1.spice')[:12]} and {digest(extracted / 'BIASREF.spice')[:12]}) and "
             "loading one kit sg13g2_inv_1.",
             "tt: mos_tt, res_typ, 1.2 V, 25 C. ss: mos_ss, res_wcs, 1.08 V, 125 C. Wiring load: 5 fF on "
             "each high-impedance node, 2 fF on each inverter output and Y, 3 fF on each tail node.",
             "Every switch, load and inverter has L 0.13 um, every tail is of unit devices (W 2 um, L 2 um) "
             "on VBN, and sizes are fingers x W in um.",
             "The bench's read of the ground current 1.95 ns after an edge sits up to 1.5 points under the DC "
             "figure with AP high at ss: each edge kicks VBN (BIASREF's 10 uA against the gates of every unit) "
             "and it has not settled by then.", ""]
    done = []
    for name in FORMS:
        found = summary(name, extracted)
        if found:
            done.append((name,) + found)
    lines += ["## Forms", "", "| Form | Sizes |", "|---|---|"]
    lines += [f"| {name} | {FORMS[name][0]} |" for name, _, _ in done]

    lines += ["", "## Delay and toggle rate", "",
              "Delays in ps, Y rising / Y falling, from the input's differential crossing to Y at half the "
              "supply. The toggle rate is the bench's bisection with the wiring load; the duty cycle is Y's at "
              "1 GHz at ss with the wiring load.", "",
              "| Form | tt, bare | tt, wiring | ss, bare | ss, wiring | worse edge, ss wiring | toggle tt / ss | "
              "duty at 1 GHz, ss |", "|---|---|---|---|---|---|---|---|"]
    for name, circuit, rows in done:
        cells = [delays(rows[c][k]) for c in ("tt", "ss") for k in ("bare", "wire")]
        ss = rows["ss"]["wire"]
        worse = fmt(rows["ss"]["worse"]) if rows["ss"]["worse"] is not None else "no delay"
        toggle = " / ".join(toggle_text(rows[c]["wire"]) if "toggle_ghz" in rows[c]["wire"] else "not run"
                            for c in ("tt", "ss")) + " GHz"
        duty = f"{fmt(ss['duty_1ghz_pct'])} %" if "duty_1ghz_pct" in ss else "no full swing"
        lines.append(f"| {name} | {' | '.join(cells)} | {worse} | {toggle} | {duty} |")

    lines += ["", "## Stages, with the wiring load", "",
              "Time in ps from the input's crossing to the pre-stage's differential crossing and to OUT at "
              "half the supply, Y rising / Y falling.", "",
              "| Form | pre-stage, tt | OUT, tt | pre-stage, ss | OUT, ss |", "|---|---|---|---|---|"]
    for name, circuit, rows in done:
        cells = []
        for corner_name in ("tt", "ss"):
            f = rows[corner_name]["wire"]
            for label in ("pre", "out"):
                key = f"stage_{label}_rise_ps"
                cells.append(f"{fmt(f[key])} / {fmt(f[f'stage_{label}_fall_ps'])}" if key in f else "no crossing")
        lines.append(f"| {name} | {' | '.join(cells)} |")

    lines += ["", "## Tails, currents and size", "",
              "Ground: the converter's ground current against 10 uA a unit, AP high / AP low, read 1.95 ns "
              "after an edge as the bench reads it, and at DC. Tail nodes at DC, AP high / low, in V (the "
              f"unit's Vdsat is {VDSAT_SS} V at ss). Inverters: the current of the inverters' NMOS at DC, AP "
              "high / low. Y: the worse distance from its rail at DC. Supply: the converter's own, at DC with "
              "AP high / low and the mean at 1 GHz. Devices count fingers and rppd segments; sites are the "
              "rough width of the N band / the R band, and the cell is as wide as the wider.", "",
              "| Form | Units | Ground, tt, bench / DC | Ground, ss, bench / DC | Tail nodes, ss | Tail nodes, tt | "
              "Inverters, tt | Inverters, ss | Y off rail, tt / ss | Supply, tt | Supply, ss | Devices | Sites |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, circuit, rows in done:
        cells = [str(circuit.units)]
        for corner_name in ("tt", "ss"):
            row = rows[corner_name]
            cells.append(f"bench {pair(row['tail_pct'])}, DC {pair(row['dc_tail_pct'])} %")
        for corner_name in ("ss", "tt"):
            cells.append(nodes(circuit, rows[corner_name]["wire"]))
        for corner_name in ("tt", "ss"):
            cells.append(f"{pair(rows[corner_name]['inverters_ua'], 2, False)} uA")
        y = [max(rows[c]["y_off_mv"].values()) for c in ("tt", "ss")]
        cells.append(f"{y[0]:.1f} / {y[1]:.1f} mV")
        for corner_name in ("tt", "ss"):
            f = rows[corner_name]["wire"]
            mean = f"{f['supply_1ghz_ua']:.0f}" if "supply_1ghz_ua" in f else "not run"
            # the source's current is negative when the converter draws
            cells.append(f"{-f['dc_high_supply'] * 1e6:.0f} / {-f['dc_low_supply'] * 1e6:.0f} / {mean} uA")
        cells.append(str(circuit.fingers))
        over = " (over 240)" if circuit.sites > MAX_SITES else ""
        cells.append(f"{circuit.n_band:.0f} / {circuit.r_band:.0f}{over}")
        lines.append(f"| {name} | {' | '.join(cells)} |")

    lines += ["", "## Ranking", "",
              f"A form holds when its ground current is within {TAIL_LIMIT_PCT:.0f} % of nominal in both states "
              f"at tt and ss, as the bench reads it and at DC, its toggle rate with the wiring load is at least "
              f"{TOGGLE_AIM_GHZ} GHz at both, Y is within {Y_LIMIT * 100:.0f} % of its rail at DC, and the "
              f"inverters draw at most {INVERTER_SHARE * 100:.0f} % of the nominal in either state. Holding "
              "forms are ranked by the worse edge at ss with the wiring load.", "",
              "| Rank | Form | Worse edge, ss / tt, wiring | Ground at ss, AP high / low, bench | "
              f"Within {TAIL_AIM_SS_PCT:.0f} % at ss | Sites | Fits {MAX_SITES} sites |",
              "|---|---|---|---|---|---|---|"]
    holding = sorted(((rows["ss"]["worse"], name, circuit, rows) for name, circuit, rows in done
                      if not holds(circuit, rows)), key=lambda h: h[0])
    for rank, (worse, name, circuit, rows) in enumerate(holding, 1):
        ss = rows["ss"]
        spread = list(ss["tail_pct"].values()) + list(ss["dc_tail_pct"].values())
        aim = "yes" if max(abs(v) for v in spread) <= TAIL_AIM_SS_PCT else "no"
        fits = "yes" if circuit.sites <= MAX_SITES else "no"
        lines.append(f"| {rank} | {name} | {fmt(worse)} / {fmt(rows['tt']['worse'])} ps | "
                     f"{pair(ss['tail_pct'])} % | {aim} | {circuit.sites:.0f} | {fits} |")
    lines += ["", "Forms that do not hold:", ""]
    for name, circuit, rows in done:
        misses = holds(circuit, rows)
        if misses:
            worse = f"{fmt(rows['ss']['worse'])} ps" if rows["ss"]["worse"] is not None else "no delay"
            lines.append(f"- {name} (worse edge at ss {worse}): {'; '.join(misses)}")

    fast = []
    for name in FORMS:
        for corner_name in ("ff", "ff132"):
            found = summary(name, extracted, corners=(corner_name,))
            if found:
                fast.append((name, corner_name) + found)
    if fast:
        lines += ["", "## Fast corner", "",
                  "mos_ff, res_bcs, -40 C, at 1.2 V (ff) and at the kit's 1.32 V (ff132), with the wiring load.",
                  "", "| Form | Corner | Delay rise / fall | Toggle | Ground, AP high / low, bench / DC | "
                  "Tail nodes, AP high / low | Inverters, AP high / low | Y off rail, AP high / low |",
                  "|---|---|---|---|---|---|---|---|"]
        for name, corner_name, circuit, rows in fast:
            row = rows[corner_name]
            f = row["wire"]
            toggle = f"{toggle_text(f)} GHz" if "toggle_ghz" in f else "not run"
            lines.append(f"| {name} | {corner_name} | {delays(f)} ps | {toggle} | bench {pair(row['tail_pct'])}, "
                         f"DC {pair(row['dc_tail_pct'])} % | {nodes(circuit, f)} V | "
                         f"{pair(row['inverters_ua'], 2, False)} uA | {pair(row['y_off_mv'], 1, False)} mV |")
    (WORK / "results.md").write_text("\n".join(lines) + "\n")
    return WORK / "results.md"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("forms", nargs="*", help="form names, or all")
    parser.add_argument("--corners", default="tt,ss", help="comma-separated: tt, ss, ff, ff132")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--list", action="store_true")
    parser.add_argument("--report", action="store_true", help="only rebuild results.md")
    parser.add_argument("--wiring-only", action="store_true", help="skip the runs without wiring")
    args = parser.parse_args()
    if args.list:
        for name, (about, build) in FORMS.items():
            circuit = build()
            print(f"{name}: {circuit.units} units, {circuit.fingers} devices, sites N {circuit.n_band:.0f} / "
                  f"R {circuit.r_band:.0f}; {about}")
        return 0
    extracted = ensure_extracted()
    if not args.report:
        names = list(FORMS) if args.forms == ["all"] else args.forms
        unknown = [n for n in names if n not in FORMS]
        if unknown or not names:
            parser.error(f"unknown forms {unknown}" if unknown else "name a form, or all")
        corners = args.corners.split(",")
        for corner_name in corners:
            if corner_name not in CORNERS:
                parser.error(f"unknown corner {corner_name}")
        for folder in ("decks", "runs"):
            (WORK / folder).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(NGSPICE / ".spiceinit", WORK / "decks/.spiceinit")
        jobs = [(n, c, w) for n in names for c in corners
                for w in ((True,) if args.wiring_only or c.startswith("ff") else (True, False))]
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = [pool.submit(run, n, c, w, extracted) for n, c, w in jobs]
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            for future in done:
                if future.exception():
                    for other in pending:
                        other.cancel()
                    print(f"FAILED: {future.exception()}", file=sys.stderr)
                    return 1
            for future in futures:
                print(future.result())
    print(report(extracted))
    return 0


if __name__ == "__main__":
    sys.exit(main())
