#!/usr/bin/env python3
"""Types out xschem/buffer.sch from the device table below."""

import sys

from xschem_sheet import Sheet, device_groups

PORTS = [("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "en"), ("ipin", "ibias"),
         ("iopin", "vdda"), ("iopin", "vssa")]

# name, type, drain gate source bulk (n, p), top bottom (c, w) or plus minus body (r), w, l, ng, note
DEVICES = """
# bias from ibias
MPB  p ibias ibias vdda vdda 4u 4u 1 | 5 uA reference diode
MPT  p tail ibias vdda vdda 32u 4u 8 | 8x reference, 40 uA tail in idle and on
MPN  p vbn ibias vdda vdda 4u 4u 1 | 5 uA into nmos diode
MNB  n vbn vbn vssa vssa 7u 10u 1 | sink reference, one finger of MN3
MPF  p vcn ibias vdda vdda 2u 4u 1 | 2.5 uA cascode bias
MNC  n vcn vcn vssa vssa 1.5u 14u 1 | folding nodes near 0.45 V, cascodes saturated in idle
MNV  n vcp vbn vssa vssa 3.5u 10u 1 | 2.5 uA cascode bias
MPV  p vcp vcp vdda vdda 2u 10u 1 | vcp about 1.6 V under vdda

# vbn start-up, off once vbn is near its final value
MPS  p su ibias vdda vdda 32u 4u 8 | 40 uA charges the vbn line
MNS  n su kick vbn vssa 2u 0.5u 1 | start-up switch
MPK  p kick ibias vdda vdda 1u 4u 1 | 1.25 uA detector load
MNK  n kick vbn vssa vssa 3.5u 10u 1 | half of MNB, trips below final vbn

# input pair, well on tail
MP1  p fold1 inp tail tail 240u 1u 16 | 240 um2 for 0.66 mV sigma, less gate charge on the source node
MP2  p fold2 inn tail tail 240u 1u 16 | matched to MP1, gate wired to out outside the cell

# folding sinks and cascodes
MN3  n fold1 vbn vssa vssa 56u 10u 8 | 8x MNB, 40 uA equals the tail for full slew current
MN4  n fold2 vbn vssa vssa 56u 10u 8 | matched to MN3
MN5  n nb vcn fold1 vssa 8u 1u 2 | output side cascode
MN6  n nl2 vcn fold2 vssa 8u 1u 2 | mirror side cascode

# pmos mirror loads
MP7  p x1 nl vdda vdda 10.5u 1.5u 2 | 20 uA mirror, short for its pole
MP8  p x2 nl vdda vdda 10.5u 1.5u 2 | matched to MP7
MP9  p nl vcp x1 vdda 16u 1u 2 | mirror cascode
MP10 p na vcp x2 vdda 16u 1u 2 | output cascode

# floating class-AB control and its replica
MFP  p nb vabp na na 4u 0.5u 1 | floating pair pmos
MFN  n na vabn nb vssa 2u 0.5u 1 | floating pair nmos
MFP2 p nl2 vabp nl nl 4u 0.5u 1 | replica of MFP
MFN2 n nl vabn nl2 vssa 2u 0.5u 1 | replica of MFN

# class-AB reference stacks
MR1P p r1p r1p vdda vdda 1.5u 0.5u 1 | 1/80 of MPO
MR2P p vabp vabp r1p r1p 2u 0.5u 1 | MFP density when on
MR1N n r1n r1n vssa vssa 0.5u 0.5u 1 | 1/80 of MNO
MR2N n vabn vabn r1n vssa 1u 0.5u 1 | MFN density when on
MSB1 n vabp vbn vssa vssa 1.75u 10u 1 | idle stack current 1.25 uA
MSB2 n sw1 vbn vssa vssa 5.25u 10u 1 | extra 3.75 uA when on
MSW1 n vabp en sw1 vssa 1u 0.5u 1 | enable switch
MSB3 p vabn ibias vdda vdda 1u 4u 1 | idle stack current 1.25 uA
MSB4 p sw2 ibias vdda vdda 3u 4u 1 | extra 3.75 uA when on
MSW2 p vabn enb sw2 vdda 1u 0.5u 1 | enable switch
MIP  p enb en vdda vdda 1u 0.5u 1 | enable inverter
MIN  n enb en vssa vssa 1u 0.5u 1 | enable inverter

# output stage
MPO  p out na vdda vdda 120u 0.5u 12 | 400 uA when on
MNO  n out nb vssa vssa 40u 0.5u 8 | sinks at 0.2 V output

# compensation on both output gates
CCP  c zp out 19u 19u | miller to pmos gate, 66 deg at ff_cold
RZP  r na zp vssa 1u 15u | 4 kohm, zero near the output pole
CCN  c zn out 19u 19u | miller to nmos gate
RZN  r nb zn vssa 1u 15u | matched to RZP

# wire estimates
CW1  w out vssa 20f | wire estimate, output to switches
CW2  w na vssa 5f | wire estimate
CW3  w nb vssa 5f | wire estimate
CW4  w inp vssa 2f | wire estimate
CW5  w zp vssa 3f | wire estimate
CW6  w zn vssa 3f | wire estimate
"""

def devices():
    return [row for _, rows in device_groups(DEVICES) for row in rows]


def schematic():
    sheet = Sheet(("typed out by tools/gen_buffer.py", -400, -480, 0.3))
    for index, (kind, net) in enumerate(PORTS):
        sheet.pin(kind, -400, -400 + 40 * index, net)

    for index, (fields, note) in enumerate(devices()):
        x, y = (index // 8) * 700, (index % 8) * 200
        name, kind = fields[0], fields[1]
        if kind in "np":
            sheet.mos(kind, name, x, y, *fields[2:])
        elif kind == "r":
            plus, minus, body, width, length = fields[2:]
            sheet.two_pin("sg13g2_pr/rppd.sym", f"name={name} w={width} l={length} model=rppd body={body} "
                          "spiceprefix=X b=0 m=1", x, y, plus, minus)
        elif kind == "c":
            sheet.cap_cmim(name, x, y, *fields[2:])
        else:
            top, bottom, value = fields[2:]
            sheet.two_pin("capa.sym", f"name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"",
                          x, y, top, bottom)
        if note:
            sheet.text(note, x + 60, y - 20)
    return sheet.render()


def spice(name="buffer", feedback=None):
    """Subcircuit text from the table. With feedback, the inverting gate is cut from out onto that port."""
    ports = [net for _, net in PORTS] + ([feedback] if feedback else [])
    out = [f".subckt {name} {' '.join(ports)}"]
    for fields, _ in devices():
        if fields[1] in "np":
            nm, kind, drain, gate, source, bulk, width, length, fingers = fields
            if feedback and nm == "MP2":
                gate = feedback
            model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
            out.append(f"X{nm} {drain} {gate} {source} {bulk} {model} w={width} l={length} ng={fingers} m=1")
        elif fields[1] == "r":
            nm, _, plus, minus, body, width, length = fields
            out.append(f"X{nm} {plus} {minus} {body} rppd w={width} l={length} m=1 b=0")
        elif fields[1] == "c":
            nm, _, top, bottom, width, length = fields
            out.append(f"X{nm} {top} {bottom} cap_cmim w={width} l={length} m=1")
        else:
            nm, _, top, bottom, value = fields
            out.append(f"{nm} {top} {bottom} {value} m=1")
    out.append(".ends")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--open-loop"]:
        sys.stdout.write(spice("buffer_open", "fb"))
    else:
        target = sys.argv[1] if len(sys.argv) > 1 else "xschem/buffer.sch"
        with open(target, "w") as handle:
            handle.write(schematic())
