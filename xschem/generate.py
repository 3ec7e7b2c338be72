#!/usr/bin/env python3
"""Leaf cell schematics."""

import argparse
import sys
from pathlib import Path

from sheet import Sheet

# bias sizes
RZ_L = 436
CC_SIZE = 24
UNIT_SOURCE_W, UNIT_SOURCE_L = 8, 16
UNIT_CASCODE_W, UNIT_CASCODE_L = 4, 4
PC_STACK = 6
I2_SINK_W, I2_SINK_L = 20, 20
SHUNT_W, SHUNT_L = 30, 20
START_B_W, START_B_L = 4, 2
START_C_W, START_C_L = 1, 2
START_TAP = "RB5"
BIAS_STEP_Y = 170

# levels and out sizes
R_SX_L, R_SY_L = 294, 158
SINK_W, SINK_L, SINK_NF = 250, 10, 5
TIMER_CAP = 45
TIMER_SINK_W = 50
R_MIRROR_L = 362
MIRROR_W, MIRROR_L, CASCODE_L, MIRROR_NF = 100, 4, 1, 4
STEP_X, STEP_Y = 400, 160


def bias():
    sheet = Sheet(fet_note=(-60, 48), part_note=(60, -5))

    # title and notes
    sheet.text(-400, -900, "nowlan_quad bias", 0.6)
    sheet.text(2540, 300, "The start-up sources sit on the middle tap of R_B (0.6 V), which doubles the start-up "
               "current.\nIn operation their gate-source voltage is 0.6 V, well below threshold.", 0.25)
    sheet.text(1540, 780, "The PC stack uses the unit size of MPB so that PC tracks PB.\nPC sits about 0.81 V below "
               "PB, which leaves MPB 0.35 V above its saturation voltage at tt.", 0.25)

    sheet.mark(-400, -860)
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VREF"), ("ipin", "EN"), ("opin", "PB"),
                 ("opin", "PC"), ("opin", "NC")], -800)

    def group(x, y, title):
        sheet.text(x - 60, y - 110, title, 0.35)

    def unit_pair(x, y, tag, k, drain, note):
        middle = {"M": "MASTER", "T": "TAIL", "S": "STAGE2", "N": "REPLICA"}[tag] + f"_MID{k}"
        sheet.fet("pfet", x, y, f"M{tag}B{k}", UNIT_SOURCE_W, UNIT_SOURCE_L, middle, "PB", "VDD", "VDD", note)
        sheet.fet("pfet", x, y + BIAS_STEP_Y, f"M{tag}C{k}", UNIT_CASCODE_W, UNIT_CASCODE_L, drain, "PC", middle,
                  "VDD", "unit cascode, L=4 against impact ionization")

    # PB master
    x0, y0 = 0, 0
    group(x0, y0, "PB master, 5 unit pairs")
    for k in range(1, 6):
        unit_pair(x0 + 300 * (k - 1), y0, "M", k, "PB", "unit, 128 um2 for matching")

    # PC diode
    x0, y0 = 1600, 0
    group(x0, y0, "PC diode")
    nodes = ["VDD"] + [f"PC_S{k}" for k in range(1, PC_STACK)] + ["PC"]
    for k in range(PC_STACK):
        sheet.fet("pfet", x0, y0 + BIAS_STEP_Y * k, f"MPD{k + 1}", 4, 8, nodes[k + 1], "PC", nodes[k], "VDD",
                  f"unit size, {PC_STACK} in series")
    sheet.fet("nfet", x0 + 300, y0 + BIAS_STEP_Y * PC_STACK, "MPS", 4, 8, "PC", "MIRROR", "VSS", "VSS",
              "load copy, 1.92 uA")

    # follower and R_B
    x0, y0 = 0, 600
    group(x0, y0, "follower and R_B")
    sheet.fet("nfet", x0, y0, "MF", 20, 2, "PB", "DRIVE", "RTOP", "VSS", "follower, 9.6 uA")
    nodes = ["RTOP"] + [f"RB{k}" for k in range(1, 10)] + ["VSS"]
    for k in range(10):
        sheet.res(x0 + 300 + 200 * (k % 5), y0 + 140 * (k // 5), f"RB{k + 1}", 109, nodes[k], nodes[k + 1], "R_U")

    # OTA current sources
    x0, y0 = 0, 1100
    group(x0, y0, "OTA current sources")
    for k in range(1, 3):
        unit_pair(x0 + 300 * (k - 1), y0, "T", k, "TAIL", "tail, 1.92 uA")
    for k in range(1, 3):
        unit_pair(x0 + 600 + 300 * (k - 1), y0, "S", k, "DRIVE", "stage 2, 1.92 uA")

    # OTA
    x0, y0 = 1400, 1100
    group(x0, y0, "OTA")
    sheet.fet("pfet", x0, y0, "MIN1", 8, 8, "STAGE1", "VREF", "TAIL", "TAIL", "input, 64 um2 for offset")
    sheet.fet("pfet", x0 + 300, y0, "MIN2", 8, 8, "MIRROR", "RTOP", "TAIL", "TAIL", "input, 64 um2 for offset")
    sheet.fet("nfet", x0, y0 + BIAS_STEP_Y, "MLO", 4, 8, "STAGE1", "MIRROR", "VSS", "VSS", "load, as stage 2")
    sheet.fet("nfet", x0 + 300, y0 + BIAS_STEP_Y, "MLD", 4, 8, "MIRROR", "MIRROR", "VSS", "VSS", "load, as stage 2")
    sheet.fet("nfet", x0 + 600, y0 + BIAS_STEP_Y, "M2A", 4, 8, "DRIVE", "STAGE1", "VSS", "VSS",
              "stage 2, 2 load units")
    sheet.fet("nfet", x0 + 900, y0 + BIAS_STEP_Y, "M2B", 4, 8, "DRIVE", "STAGE1", "VSS", "VSS",
              "stage 2, 2 load units")
    sheet.res(x0 + 600, y0 - 200, "RZ", RZ_L, "DRIVE", "COMP", "4 R_U, about 50 kohm")
    sheet.cap(x0 + 900, y0 - 200, "CC", CC_SIZE, CC_SIZE, "COMP", "STAGE1", "about 1.2 pF")

    # NC replica
    x0, y0 = 0, 1700
    group(x0, y0, "NC replica")
    for k in range(1, 6):
        unit_pair(x0 + 300 * (k - 1), y0, "N", k, "NC", "unit, 1.92 uA")
    sheet.fet("nfet", x0 + 1600, y0, "MNR", 20, 1, "NC", "NC", "NC_SRC", "VSS", "out cascode replica")
    nodes = ["NC_SRC"] + [f"RN{k}" for k in range(1, 8)] + ["VSS"]
    for k in range(8):
        sheet.res(x0 + 1900 + 200 * (k % 4), y0 + 140 * (k // 4), f"RN{k + 1}", 119.2, nodes[k], nodes[k + 1],
                  "8 x 13.7 kohm")

    # enable and start-up
    x0, y0 = 2600, 0
    group(x0, y0, "enable and start-up")
    sheet.fet("pfet", x0, y0, "MEP1", 2, 0.5, "EN_N", "EN", "VDD", "VDD", "minimum inverter")
    sheet.fet("nfet", x0, y0 + BIAS_STEP_Y, "MEN1", 1, 0.5, "EN_N", "EN", "VSS", "VSS", "minimum inverter")
    sheet.fet("pfet", x0 + 300, y0, "MEP2", 2, 0.5, "EN_BUF", "EN_N", "VDD", "VDD", "minimum inverter")
    sheet.fet("nfet", x0 + 300, y0 + BIAS_STEP_Y, "MEN2", 1, 0.5, "EN_BUF", "EN_N", "VSS", "VSS", "minimum inverter")
    sheet.fet("pfet", x0 + 600, y0, "MOFFB", 1, 0.5, "PB", "EN_BUF", "VDD", "VDD", "minimum switch")
    sheet.fet("pfet", x0 + 900, y0, "MOFFC", 1, 0.5, "PC", "EN_BUF", "VDD", "VDD", "minimum switch")
    sheet.fet("nfet", x0 + 600, y0 + BIAS_STEP_Y, "MOFFD", 1, 0.5, "DRIVE", "EN_N", "VSS", "VSS", "minimum switch")
    sheet.fet("nfet", x0 + 900, y0 + BIAS_STEP_Y, "MOFFN", 1, 0.5, "NC", "EN_N", "VSS", "VSS", "minimum switch")
    sheet.fet("nfet", x0 + 1200, y0, "MKP", 1, 0.5, "VREF", "EN_BUF", "KICK", "VSS", "minimum pass switch")
    sheet.fet("nfet", x0 + 1200, y0 + BIAS_STEP_Y, "MKD", 1, 0.5, "KICK", "EN_N", "VSS", "VSS", "minimum switch")
    sheet.fet("nfet", x0 + 1500, y0, "MSUB", START_B_W, START_B_L, "PB", "KICK", START_TAP, "VSS",
              "start-up, L=2 for leakage")
    sheet.fet("nfet", x0 + 1500, y0 + BIAS_STEP_Y, "MSUC", START_C_W, START_C_L, "PC", "KICK", START_TAP, "VSS",
              "start-up, L=2 for leakage")
    return sheet


def gm():
    sheet = Sheet(fet_note=(60, -20), part_note=(30, -20))
    sheet.mark(-400, -1060)
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PB"), ("ipin", "PC"), ("ipin", "INP"),
                 ("ipin", "INN"), ("opin", "IOP"), ("opin", "ION")], -800)

    # I_1 sources, six unit pairs per side
    sheet.text(0, -1000, "source I_1, SP side", 0.3)
    sheet.text(0, -560, "source I_1, SN side", 0.3)
    for side, row in (("P", 0), ("N", 1)):
        for k in range(6):
            index = row * 6 + k + 1
            x, y = 200 * k, -900 + 440 * row
            sheet.fet("pfet", x, y, f"MPB{index}", UNIT_SOURCE_W, UNIT_SOURCE_L, "MID" + side, "PB", "VDD", "VDD",
                      "unit, 128 um2 for matching" if k == 0 else "unit")
            sheet.fet("pfet", x, y + 120, f"MPC{index}", UNIT_CASCODE_W, UNIT_CASCODE_L, "S" + side, "PC",
                      "MID" + side, "VDD",
                      "unit cascode" if k == 0 else "cascode")

    # sink reference
    sheet.text(1400, -1000, "sink reference", 0.3)
    sheet.fet("pfet", 1400, -900, "MPB13", UNIT_SOURCE_W, UNIT_SOURCE_L, "MIDR", "PB", "VDD", "VDD", "unit, 1.92 uA")
    sheet.fet("pfet", 1400, -780, "MPC13", UNIT_CASCODE_W, UNIT_CASCODE_L, "LIFT", "PC", "MIDR", "VDD", "unit cascode")
    sheet.fet("nfet", 1400, -620, "MNL", 8, 8, "LIFT", "LIFT", "NB", "VSS", "lifts MPC13 drain near SP and SN")
    sheet.fet("nfet", 1400, -500, "MNR", I2_SINK_W, I2_SINK_L, "NB", "NB", "VSS", "VSS", "sink diode, 400 um2 for matching")

    # followers, wells and degeneration
    sheet.text(0, -120, "followers", 0.3)
    sheet.fet("pfet", 0, 0, "MPFP", 20, 4, "DP", "INP", "SP", "SP", "L=4 so VSG ignores VSD")
    sheet.fet("pfet", 300, 0, "MPFN", 20, 4, "DN", "INN", "SN", "SN", "L=4 so VSG ignores VSD")
    sheet.diode(0, 200, "DWP", "model__parasitic__diode_ps2dn", 240, 68, "SP", "VSS",
                "n-well of MPFP, estimated area")
    sheet.diode(300, 200, "DWN", "model__parasitic__diode_ps2dn", 240, 68, "SN", "VSS",
                "n-well of MPFN, estimated area")
    nodes = ["SP"] + [f"DEG{k}" for k in range(1, 10)] + ["SN"]
    sheet.text(700, -120, "R_DEG, 10 R_U", 0.3)
    for k in range(10):
        sheet.res(700 + 120 * k, 0, f"RD{k + 1}", 109, nodes[k], nodes[k + 1], "R_U")

    # sinks, shunts, copies and compensation
    sheet.text(0, 380, "sinks, shunts and copies", 0.3)
    sheet.fet("nfet", 0, 500, "MNSP", I2_SINK_W, I2_SINK_L, "DP", "NB", "VSS", "VSS", "I_2 sink, matches MNR")
    sheet.fet("nfet", 300, 500, "MNSN", I2_SINK_W, I2_SINK_L, "DN", "NB", "VSS", "VSS", "I_2 sink, matches MNR")
    sheet.fet("nfet", 600, 500, "MNHP", SHUNT_W, SHUNT_L, "SP", "DP", "VSS", "VSS",
              "shunt, 2 to 18 uA, W/L 1.5 for matching")
    sheet.fet("nfet", 900, 500, "MNHN", SHUNT_W, SHUNT_L, "SN", "DN", "VSS", "VSS",
              "shunt, 2 to 18 uA, W/L 1.5 for matching")
    sheet.fet("nfet", 1200, 500, "MNCP", SHUNT_W, SHUNT_L, "CP", "DP", "VSS", "VSS", "copy of MNHP")
    sheet.fet("nfet", 1500, 500, "MNCN", SHUNT_W, SHUNT_L, "CN", "DN", "VSS", "VSS", "copy of MNHN")
    sheet.cap(1800, 500, "CCP", 25, 25, "DP", "VSS", "loop compensation, 1.3 pF")
    sheet.cap(2000, 500, "CCN", 25, 25, "DN", "VSS", "loop compensation, 1.3 pF")

    # output mirrors
    sheet.text(0, 700, "mirror to ION", 0.3)
    sheet.fet("pfet", 0, 800, "MPMP", 50, 12, "GP", "GP", "VDD", "VDD", "600 um2 for match")
    sheet.fet("pfet", 0, 920, "MPKP", 50, 4, "CP", "CP", "GP", "VDD", "cascode diode, L=4 avoids isub")
    sheet.fet("pfet", 300, 800, "MPOP", 50, 12, "OP", "GP", "VDD", "VDD", "matches MPMP")
    sheet.fet("pfet", 300, 920, "MPLP", 50, 4, "ION", "CP", "OP", "VDD", "matches MPKP")
    sheet.text(700, 700, "mirror to IOP", 0.3)
    sheet.fet("pfet", 700, 800, "MPMN", 50, 12, "GN", "GN", "VDD", "VDD", "600 um2 for match")
    sheet.fet("pfet", 700, 920, "MPKN", 50, 4, "CN", "CN", "GN", "VDD", "cascode diode, L=4 avoids isub")
    sheet.fet("pfet", 1000, 800, "MPON", 50, 12, "ON", "GN", "VDD", "VDD", "matches MPMN")
    sheet.fet("pfet", 1000, 920, "MPLN", 50, 4, "IOP", "CN", "ON", "VDD", "matches MPKN")
    return sheet


def core():
    sheet = Sheet(fet_note=(80, 10), part_note=(60, 10))
    sheet.mark(-400, -660)
    sheet.ports([("iopin", "VDD"), ("iopin", "AX"), ("iopin", "BX"), ("iopin", "SX"), ("iopin", "AY"),
                 ("iopin", "BY"), ("iopin", "SY"), ("iopin", "TAIL"), ("iopin", "DP"), ("iopin", "DN"),
                 ("iopin", "S1"), ("iopin", "S2")], -600)

    # X diode pair
    column = 0
    sheet.text(0, -200, "X diode pair, own p-well on SX")
    for side, net in (("A", "AX"), ("B", "BX")):
        for k in range(8):
            sheet.fet("nfet", column * STEP_X, k * STEP_Y, f"MX{side}{k + 1}", 1000, 2, net, net, "SX", "SX",
                      "1/8 of X diode, 16,000 um2", nf=10)
        column += 1

    # Y diode pair and lower pair
    x = column * STEP_X
    sheet.text(x, -200, "Y diode pair and lower pair")
    sheet.fet("nfet", x, 0, "MYA", 1000, 4, "AY", "AY", "SY", "SY", "Y diode, 4,000 um2", nf=10)
    sheet.fet("nfet", x, STEP_Y, "MYB", 1000, 4, "BY", "BY", "SY", "SY", "Y diode, 4,000 um2", nf=10)
    sheet.fet("nfet", x, 3 * STEP_Y, "ML1", 1000, 4, "S1", "AY", "TAIL", "TAIL", "as Y diode, same density", nf=10)
    sheet.fet("nfet", x, 4 * STEP_Y, "ML2", 1000, 4, "S2", "BY", "TAIL", "TAIL", "as Y diode, same density", nf=10)
    column += 1

    # quad
    sheet.text(column * STEP_X, -200, "Quad, pair 1 on S1 and pair 2 on S2")
    quad = [("MQ1", "DP", "AX", "S1"), ("MQ2", "DN", "BX", "S1"), ("MQ3", "DP", "BX", "S2"), ("MQ4", "DN", "AX", "S2")]
    for name, drain, gate, source in quad:
        for k in range(4):
            sheet.fet("nfet", column * STEP_X, k * STEP_Y, f"{name}{'ABCD'[k]}", 1000, 2, drain, gate, source, source,
                      "1/4 of quad device, half X diode W/L", nf=10)
        column += 1

    # well junctions left out
    sheet.text(0, -300, "P-well to deep n-well junctions are left out. The PDK pw2dn diode pulls its anode to "
               "ground in ngspice, so the top netlist adds their estimated capacitance on SX, SY, TAIL, S1 and S2.")
    return sheet


def unit_pairs(sheet, x, y, prefix, count, middle, drain, note):
    for k in range(count):
        sheet.fet("pfet", x, y, f"MPB{prefix}{k + 1}", UNIT_SOURCE_W, UNIT_SOURCE_L, middle, "PB", "VDD", "VDD", f"unit source, {note}")
        sheet.fet("pfet", x, y + STEP_Y, f"MPC{prefix}{k + 1}", UNIT_CASCODE_W, UNIT_CASCODE_L, drain, "PC", middle,
                  "VDD", "unit cascode")
        x += STEP_X


def levels():
    sheet = Sheet(fet_note=(80, 10), part_note=(60, 10))
    sheet.mark(-400, -660)
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PB"), ("ipin", "PC"), ("iopin", "SX"),
                 ("iopin", "SY"), ("iopin", "TAIL"), ("ipin", "EN"), ("iopin", "AX"), ("iopin", "BX"),
                 ("iopin", "AY"), ("iopin", "BY")], -600)

    # source levels
    sheet.text(0, -200, "Source levels")
    sheet.res(0, 0, "RSX", R_SX_L, "SX", "VSS", "R_SX, 0.65 V at 19.2 uA")
    sheet.res(0, 2 * STEP_Y, "RSY", R_SY_L, "SY", "VSS", "R_SY, 0.35 V at 19.2 uA")

    # tail sink
    sheet.text(STEP_X, -200, "Tail sink, 5 units into 1:2 mirror")
    unit_pairs(sheet, STEP_X, 0, "T", 5, "TM", "TG", "1.92 uA")
    sheet.fet("nfet", STEP_X, 3 * STEP_Y, "MND", SINK_W, SINK_L, "TG", "TG", "VSS", "VSS",
              "long L, moderate inversion", nf=SINK_NF)
    sheet.fet("nfet", 2 * STEP_X, 3 * STEP_Y, "MNS1", SINK_W, SINK_L, "TAIL", "TG", "VSS", "VSS",
              "as MND, half of I_EE", nf=SINK_NF)
    sheet.fet("nfet", 3 * STEP_X, 3 * STEP_Y, "MNS2", SINK_W, SINK_L, "TAIL", "TG", "VSS", "VSS",
              "as MND, half of I_EE", nf=SINK_NF)

    # precharge timer
    x0 = 7 * STEP_X
    sheet.text(x0, -200, "Precharge timer, C_T discharged by a copy of the tail reference")
    sheet.text(x0, -160, "The diode pairs are shorted until C_T falls to the inverter threshold. The discharge "
                         "starts only when the tail sink is on, so both gates charge on 2 I_U and start from "
                         "x = y = 0.")
    sheet.cap(x0, 3 * STEP_Y, "CT", TIMER_CAP, TIMER_CAP, "TIMER", "VDD", "C_T to VDD, follows the supply ramp")
    sheet.fet("pfet", x0 + STEP_X, 0, "MTR", 1, 0.5, "TIMER", "EN", "VDD", "VDD", "resets C_T while EN is low")
    sheet.fet("nfet", x0 + STEP_X, 3 * STEP_Y, "MTD", TIMER_SINK_W, SINK_L, "TIMER", "TG", "VSS", "VSS",
              "one finger of MND, about 1.9 uA")

    # precharge signal and switches
    stages = [("TIMER", "PRE_1", 1, 4), ("PRE_1", "PRE", 1, 0.5)]
    for index, (source_net, drain_net, width, length) in enumerate(stages):
        x = x0 + (2 + index) * STEP_X
        note = "long L against crowbar current" if index == 0 else "inverter"
        sheet.fet("pfet", x, 0, f"MIP{index + 1}", width, length, drain_net, source_net, "VDD", "VDD", note)
        sheet.fet("nfet", x, STEP_Y, f"MIN{index + 1}", width, length, drain_net, source_net, "VSS", "VSS", note)
    sheet.fet("nfet", x0 + 4 * STEP_X, 0, "MSX", 2, 0.5, "AX", "PRE", "BX", "VSS", "shorts the X diodes")
    sheet.fet("nfet", x0 + 4 * STEP_X, STEP_Y, "MSY", 2, 0.5, "AY", "PRE", "BY", "VSS", "shorts the Y diodes")
    return sheet


def out():
    sheet = Sheet(fet_note=(80, 10), part_note=(60, 10))
    sheet.mark(-400, -660)
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PB"), ("ipin", "PC"), ("ipin", "NC"),
                 ("iopin", "DP"), ("iopin", "DN"), ("opin", "OUTP"), ("opin", "OUTN")], -600)

    for side, column in (("P", 0), ("N", 8)):
        x = column * STEP_X

        # fold and mirror
        sheet.text(x, -200, f"{side} side fold")
        sheet.res(x, 0, f"RM{side}1", R_MIRROR_L, "VDD", f"E{side}1", "degeneration, 0.4 V at I_U")
        sheet.res(x + STEP_X, 0, f"RM{side}2", R_MIRROR_L, "VDD", f"E{side}2", "degeneration, 0.4 V at I_U")
        sheet.fet("pfet", x, STEP_Y, f"MM{side}1", MIRROR_W, MIRROR_L, f"G{side}", f"G{side}", f"E{side}1",
                  f"E{side}1", "mirror input, W/L 25 for low VSG", nf=MIRROR_NF)
        sheet.fet("pfet", x + STEP_X, STEP_Y, f"MM{side}2", MIRROR_W, MIRROR_L, f"H{side}", f"G{side}",
                  f"E{side}2", f"E{side}2", "mirror output, k = 1", nf=MIRROR_NF)
        sheet.fet("pfet", x, 2 * STEP_Y, f"MK{side}1", MIRROR_W, CASCODE_L, f"F{side}", f"F{side}", f"G{side}",
                  f"G{side}", "stacked diode cascode, body at source", nf=MIRROR_NF)
        sheet.fet("pfet", x + STEP_X, 2 * STEP_Y, f"MK{side}2", MIRROR_W, CASCODE_L, f"OUT{side}", f"F{side}",
                  f"H{side}", f"H{side}", "output cascode, body at source", nf=MIRROR_NF)
        sheet.fet("nfet", x, 3 * STEP_Y, f"MC{side}", 20, 1, f"F{side}", "NC", f"D{side}", "VSS",
                  "quad drain cascode")

        # I_CM and R_L
        sheet.text(x, 5 * STEP_Y - 100, f"I_CM and R_L on OUT{side}")
        unit_pairs(sheet, x, 5 * STEP_Y, side, 5, f"CM{side}", f"OUT{side}", "I_CM")
        nodes = [f"OUT{side}"] + [f"L{side}{k}" for k in range(1, 6)] + ["VSS"]
        for k in range(6):
            sheet.res(x + k * STEP_X, 8 * STEP_Y, f"RL{side}{k + 1}", 109, nodes[k], nodes[k + 1], "R_U, 1/6 of R_L")
    return sheet


CELLS = {"bias": bias, "gm": gm, "core": core, "levels": levels, "out": out}


def main():
    parser = argparse.ArgumentParser(description="Write the leaf cell schematics.")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent,
                        help="output folder (default: the xschem folder)")
    parser.add_argument("cells", nargs="*", metavar="cell",
                        help=f"cells to write (default: all of {', '.join(CELLS)})")
    args = parser.parse_args()

    # check the cell names
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")

    # check the output folder
    if not args.out.is_dir():
        sys.exit(f"output folder {args.out} does not exist")

    # write each cell
    for name in args.cells or list(CELLS):
        path = args.out / f"{name}.sch"
        path.write_text(CELLS[name]().source())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
