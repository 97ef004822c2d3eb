#!/usr/bin/env python3
"""Types out xschem/dac_core.sch: unit capacitors, cth3 and the NMOS switches with their dummies.

The core is drawn (layout/dac_core.tcl), so its wire loads come from extraction and the sheet
carries no estimates.
"""

import sys

from xschem_sheet import Sheet

UNIT = "25.8u"      # 1.003 pF cap_cmim
HALF = "18.65u"     # cth3, about 0.52 pF: 2 Ch + plate load = threshold node load, set on the drawn core by dac_share
BALANCE = "6.5u"    # about 0.063 pF on vbot1 for the buffer and comparator inputs on vtop1, set by dac_share
L_SWITCH = "0.45u"

# a buffer output is a soft node at the break, so more than half of an output switch's channel
# charge lands on the dac node; 4.9u on the node side balanced it in dac_settle at tt (4u left -3.5 to -5.9 mV)
OUTPUT_DUMMY = "4.9u"
OUTPUTS = ("bo_t1", "bo_t2", "bo_m", "bo_e")

# name, control, node a, node b, width, reason
SWITCHES = [
    ("rst_top2", "rst", "vref1", "top2", "4u", "pin to node, 0.5 ns with 1 pF"),
    ("rst_th1", "rst", "vref1", "th1", "4u", ""),
    ("rst_bot2", "rst", "vref2", "bot2", "4u", ""),
    ("rst_th2", "rst", "vref2", "th2", "4u", ""),
    ("r_top1", "r_top1", "vref1", "top1", "8u", "step 1 code 3 copy, stiff against an idle buffer input"),
    ("r_bot1", "r_bot1", "vref2", "bot1", "8u", "step 1 code 0 copy"),
    ("x_th1", "x_th1", "vref2", "th1", "8u", "step 1 code 0 copy, 600 mV steps"),
    ("x_th2", "x_th2", "vref1", "th2", "8u", "step 1 code 3 copy"),
    ("mid_short", "mid_short", "top1", "bot1", "2u", "shares 0.5 pF each way"),
    ("c3_share_a", "c3_share", "c3a", "th1", "2u", "cth3 bridge"),
    ("c3_share_b", "c3_share", "c3b", "th2", "2u", ""),
    ("c3_short", "c3_short", "c3a", "c3b", "1u", "only parasitics move"),
    ("pa_ref", "pa_ref", "vref1", "c3a", "2u", "cth3 preset"),
    ("pa_top1", "pa_top1", "top1", "c3a", "2u", ""),
    ("pa_top2", "pa_top2", "top2", "c3a", "2u", ""),
    ("pb_ref", "pb_ref", "vref2", "c3b", "2u", ""),
    ("pb_bot2", "pb_bot2", "bot2", "c3b", "2u", ""),
    ("pb_bot1", "pb_bot1", "bot1", "c3b", "2u", ""),
    ("t1_top1", "t1_top1", "bo_t1", "top1", "8u", "under 300 ohm at ss_cold"),
    ("t1_bot1", "t1_bot1", "bo_t1", "bot1", "8u", ""),
    ("t1_top2", "t1_top2", "bo_t1", "top2", "8u", ""),
    ("t1_bot2", "t1_bot2", "bo_t1", "bot2", "8u", ""),
    ("t2_top1", "t2_top1", "bo_t2", "top1", "8u", ""),
    ("t2_bot1", "t2_bot1", "bo_t2", "bot1", "8u", ""),
    ("t2_top2", "t2_top2", "bo_t2", "top2", "8u", ""),
    ("t2_bot2", "t2_bot2", "bo_t2", "bot2", "8u", ""),
    ("m_top2", "m_top2", "bo_m", "top2", "8u", ""),
    ("m_bot2", "m_bot2", "bo_m", "bot2", "8u", ""),
    ("m_th1", "m_th1", "bo_m", "th1", "8u", ""),
    ("m_th2", "m_th2", "bo_m", "th2", "8u", ""),
    ("e_top1", "e_top1", "bo_e", "top1", "8u", ""),
    ("e_bot1", "e_bot1", "bo_e", "bot1", "8u", ""),
    ("e_th1", "e_th1", "bo_e", "th1", "8u", ""),
    ("e_th2", "e_th2", "bo_e", "th2", "8u", ""),
    ("es_top2", "es_top2", "top2", "end_in", "1u", "small, joins a holder (R2)"),
    ("es_bot2", "es_bot2", "bot2", "end_in", "1u", ""),
    ("es_rest", "es_rest", "bo_m", "end_in", "1u", "rest on buf_mid's output"),
    ("trim_th1", "trim_sw", "vin_hold", "th1", "1u", "trim mode only"),
    ("trim_mid", "trim_sw", "vin_hold", "top1", "1u", ""),
    ("trim_th2", "trim_sw", "vin_hold", "th2", "1u", ""),
]

CAPACITORS = [
    ("top1", "vssa", UNIT, "mid pair"),
    ("bot1", "vssa", UNIT, ""),
    ("top2", "vssa", UNIT, "holder pair"),
    ("bot2", "vssa", UNIT, ""),
    ("th1", "vssa", UNIT, "threshold pair"),
    ("th2", "vssa", UNIT, ""),
    ("c3a", "c3b", HALF, "cth3, sized against the threshold nodes' load"),
    ("bot1", "vssa", BALANCE, "matches vtop1's buf_mid and cmp_mid inputs"),
]

NODES = ["vref1", "vref2", "vin_hold", "top1", "bot1", "top2", "bot2", "th1", "th2",
         "bo_t1", "bo_t2", "bo_m", "bo_e", "end_in"]


def half(width):
    return f"{float(width[:-1]) / 2:g}u"


def controls():
    seen = []
    for switch in SWITCHES:
        if switch[1] not in seen:
            seen.append(switch[1])
    return seen


def main(path):
    sheet = Sheet()

    # ports
    y = -400
    for node in NODES:
        sheet.pin("iopin", -600, y, node)
        y += 20
    for control in controls():
        sheet.pin("ipin", -600, y, f"g_{control}")
        sheet.pin("ipin", -600, y + 20, f"gb_{control}")
        y += 40
    sheet.pin("iopin", -600, y, "vssa")

    # capacitors
    for index, (top, bottom, side, reason) in enumerate(CAPACITORS):
        x = index * 200
        sheet.cap_cmim(f"C{index + 1}", x, -300, top, bottom, side, side)
        if reason:
            sheet.text(reason, x + 20, -360)

    # switches, each with a dummy on both sides, half-size except on the node side of a buffer output
    for index, (name, control, a, b, width, reason) in enumerate(SWITCHES):
        x = (index % 8) * 500
        y = (index // 8) * 300
        node_dummy = OUTPUT_DUMMY if a in OUTPUTS and control != "es_rest" else half(width)
        sheet.mos("n", f"M{name}", x, y, a, f"g_{control}", b, "vssa", width, L_SWITCH)
        sheet.mos("n", f"M{name}_da", x + 150, y, a, f"gb_{control}", a, "vssa", half(width), L_SWITCH)
        sheet.mos("n", f"M{name}_db", x + 300, y, b, f"gb_{control}", b, "vssa", node_dummy, L_SWITCH)
        if reason:
            sheet.text(reason, x + 40, y - 60)

    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/dac_core.sch")
