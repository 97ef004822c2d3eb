#!/usr/bin/env python3
"""Types out xschem/comparator.sch from the device table below."""

import sys

from xschem_sheet import Sheet, device_groups

PORTS = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"),
         ("ipin", "trim5"), ("ipin", "trim4"), ("ipin", "trim3"),
         ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"),
         ("opin", "dec"), ("iopin", "ibias"), ("iopin", "vdda"),
         ("iopin", "vddd"), ("iopin", "vssa")]

# name, type, drain gate source bulk (n, p), top bottom (c), w, l, ng, note
DEVICES = """
# bias from the 5 uA ibias sink
MB   p ibias ibias vdda vdda 16u 8u 2 | diode on ibias, same length as every pmos mirror
MBN  p vclamp ibias vdda vdda 4u 8u 1 | 1.25 uA through the clamp and tail references
MC2  n vclamp vclamp vbn vssa 0.5u 16u 1 | clamp reference 0.25 V above vcn, so the x floor leaves the cascodes saturated
MNB  n vbn vbn vssa vssa 8u 4u 1 | tail reference, an eighth of MT
MBC  p vcn ibias vdda vdda 4u 8u 1 | 1.25 uA into the cascode reference
MC1  n vcn vcn vcm vssa 1u 10u 1 | upper cascode diode, d1 near 1.2 V
MC0  n vcm vcm vssa vssa 2u 4u 1 | lower cascode diode
MTD  n vtn vtn vssa vssa 16u 24u 32 | trim diode of 32 units, 25 nA a unit

# trim reference from a quarter replica of the pair, so the trim step follows gm
MRB  p gb ibias vdda vdda 4u 8u 1 | 1.25 uA down the replica gate ladder
RRD  r gb ga vssa 1u 62u | 16 kohm, 20 mV between the replica gates, rppd for its low temperature coefficient
MG1  n ga ga vssa vssa 1u 16u 1 | sets the replica gates near 1.3 V, the pair's own at 0.6 V inputs
MRT  n rt vbn vssa vssa 16u 4u 2 | a quarter of MT, so the replica runs at the pair's current density
MRP1 n r1 ga rt vssa 16u 1.25u 2 | a quarter of M1
MRP2 n r2 gb rt vssa 16u 1.25u 2 | a quarter of M2, takes gm times 20 mV more than MRP1
MQ1  p r1 r1 vdda vdda 4u 8u 1 | replica load diode
MQ2  p r2 r1 vdda vdda 4u 8u 1 | copies MRP1's current into r2
MQ3  p r2 r2 vdda vdda 2.4u 8u 1 | carries the difference, at MQ1's current density
MTP  p vtn r2 vdda vdda 3.1u 8u 1 | about 0.75 uA at 27 C into the trim diode, 0.2 mV a unit

# start-up of the trim diode, whose 3.5 pF of long gates MTP alone charges in about 5 us
MKL  p kb ibias vdda vdda 0.5u 24u 1 | about 50 nA load on kb
MKS  n kb vtn vssa vssa 4u 24u 8 | 8 trim units, 190 nA at the final vtn, so kb falls 45 mV below it
MKB  n vdda kb vtn vssa 1u 2u 1 | charges vtn while kb is high, off by 0.7 V once settled

# source followers, charge on inp and inn fixed by their own current
MI1  p f1 ibias vdda vdda 28u 8u 2 | 8.75 uA, long so the follower currents match within 0.2%
MI2  p f2 ibias vdda vdda 28u 8u 2 | 8.75 uA, long so the follower currents match within 0.2%
MF1  p vssa inp f1 f1 48u 1.25u 4 | WL 60 um2 for 0.6 mV sigma, wide for a few ns of settling, n-well on its source so its gate charge never moves
MF2  p vssa inn f2 f2 48u 1.25u 4 | WL 60 um2 for 0.6 mV sigma, wide for a few ns of settling, n-well on its source so its gate charge never moves

# nmos pair on a static tail, cascoded from the latch
MT   n tail vbn vssa vssa 64u 4u 8 | 10 uA static tail, wide so it stays saturated at 0.2 V inputs
M1   n d1 f1 tail vssa 64u 1.25u 8 | WL 80 um2 for 0.78 mV sigma, short and wide for gm/I near 23 at 5 uA (noise)
M2   n d2 f2 tail vssa 64u 1.25u 8 | WL 80 um2 for 0.78 mV sigma, short and wide for gm/I near 23 at 5 uA (noise)
MC3  n x1 vcn d1 vssa 10u 1u 1 | cascode holds d1 near 1.2 V in every phase
MC4  n x2 vcn d2 vssa 10u 1u 1 | cascode holds d2 near 1.2 V in every phase

# clocked pmos latch, integration caps, second cascodes and clamps
MN5  n o1 vdda x1 vssa 6u 1.5u 1 | second cascode, gate on vdda so o1 can fall to the clamp at 3.0 V and -40 C
MN6  n o2 vdda x2 vssa 6u 1.5u 1 | second cascode, gate on vdda so o2 can fall to the clamp at 3.0 V and -40 C
MP7  p o1 o2 vdda vdda 2u 0.5u 1 | latch pmos
MP8  p o2 o1 vdda vdda 2u 0.5u 1 | latch pmos
MR1  p o1 clk vdda vdda 1u 0.5u 1 | reset
MR2  p o2 clk vdda vdda 1u 0.5u 1 | reset
CI1  c o1 vssa 3.1e-6 3.1e-6 | 14 fF stretches the integration before the latch takes over to about 4 ns, for input noise under 0.5 mV rms
CI2  c o2 vssa 3.1e-6 3.1e-6 | matches CI1
MK1  n vdda vclamp x1 vssa 16u 1u 2 | floor for x1 so the cascode never starves
MK2  n vdda vclamp x2 vssa 16u 1u 2 | floor for x2 so the cascode never starves

# sr latch and level down to vddd
MA1  p set1 o1 vdda vdda 0.5u 2u 1 | senses o1, long so the common-mode dip of o barely moves set1
MA2  p set2 o2 vdda vdda 0.5u 2u 1 | senses o2, long so the common-mode dip of o barely moves set2
MA3  n set1 clkb vssa vssa 0.5u 0.5u 1 | clears set1 in reset so no decision is remembered
MA4  n set2 clkb vssa vssa 0.5u 0.5u 1 | clears set2 in reset so no decision is remembered
MA5  p clkb clk vdda vdda 1u 0.5u 1 | clock inverter
MA6  n clkb clk vssa vssa 0.5u 0.5u 1 | clock inverter
MS3  n qb set1 vssa vssa 1u 0.5u 1 | sets q
MS4  n q set2 vssa vssa 1u 0.5u 1 | clears q
MH1  p q qb vdda vdda 0.3u 2u 1 | weak keeper, MS4 wins by 10x
MH2  n q qb vssa vssa 0.3u 2u 1 | weak keeper
MH3  p qb q vdda vdda 0.3u 2u 1 | weak keeper, MS3 wins by 10x
MH4  n qb q vssa vssa 0.3u 2u 1 | weak keeper
MO1  p dec qb vddd vddd 2u 0.5u 1 | vddd inverter, gate swings to vdda
MO2  n dec qb vssa vssa 1u 0.5u 1 | vddd inverter

# decoupling and wire estimates
CD1  c vcn vssa 16e-6 16e-6 | decap, x swing couples into vcn through the cascode gates
CD2  c vclamp vssa 10e-6 10e-6 | decap, x swing couples into vclamp through the clamp gates
CW1  c inp vssa 1.8e-6 1.8e-6 | wire estimate 5 fF
CW2  c inn vssa 1.8e-6 1.8e-6 | wire estimate 5 fF
CW3  c f1 vssa 1.2e-6 1.2e-6 | wire estimate 2 fF
CW4  c f2 vssa 1.2e-6 1.2e-6 | wire estimate 2 fF
CW5  c x1 vssa 1.2e-6 1.2e-6 | wire estimate 2 fF
CW6  c x2 vssa 1.2e-6 1.2e-6 | wire estimate 2 fF
CW7  c o1 vssa 1.2e-6 1.2e-6 | wire estimate 2 fF
CW8  c o2 vssa 1.2e-6 1.2e-6 | wire estimate 2 fF
CW9  c dec vssa 2.6e-6 2.6e-6 | wire estimate 10 fF to the controller
"""


def trim_devices():
    """Binary slices steered to d1 or dumped to vdda, each slice conducting all the time."""
    rows = ["# offset trim, code 32 balanced"]
    for bit in range(6):
        units = 2 ** bit
        rows += [
            f"MI{bit}a p nb{bit} trim{bit} vddd vddd 0.5u 0.5u 1 | vddd inverter",
            f"MI{bit}b n nb{bit} trim{bit} vssa vssa 0.5u 0.5u 1 | vddd inverter",
            f"MD{bit} n ts{bit} vtn vssa vssa {0.5 * units:g}u 24u {units} | {units} units of 0.5 um fingers, "
            "long for 2.5% unit matching",
            f"MW{bit}a n d1 trim{bit} ts{bit} vssa 1u 0.5u 1 | to d1 when set, lowers the offset",
            f"MW{bit}b n vdda nb{bit} ts{bit} vssa 1u 0.5u 1 | dump when clear, holds ts near its d1 level",
        ]
    rows += [
        "MD6 n ts6 vtn vssa vssa 16u 24u 32 | fixed 32 units, so code 32 is balanced",
        "MW6 n d2 vddd ts6 vssa 1u 0.5u 1 | always on, matches the bit switches",
    ]
    return "\n".join(rows)


def groups():
    """The table as (title, rows) with each row (fields, note)."""
    return device_groups(DEVICES + trim_devices())


def schematic():
    sheet = Sheet(("typed out by tools/gen_comparator.py", -400, -680, 0.3))
    for index, (kind, net) in enumerate(PORTS):
        sheet.pin(kind, -400, -600 + 20 * index, net)

    for row, (title, rows) in enumerate(groups()):
        top = row * 300
        sheet.text(title, -100, top - 120, 0.3)
        for column, (fields, note) in enumerate(rows):
            x, y = column * 340, top
            name, kind = fields[0], fields[1]
            if kind == "c":
                sheet.cap_cmim(name, x, y, *fields[2:])
            elif kind == "r":
                plus, minus, body, width, length = fields[2:]
                sheet.two_pin("sg13g2_pr/rppd.sym", f"name={name} w={width} l={length} model=rppd body={body} "
                              "spiceprefix=X b=0 m=1", x, y, plus, minus)
            else:
                sheet.mos(kind, name, x, y, *fields[2:])
            if note:
                sheet.text(note, x + 40, y + 40, 0.15)
    return sheet.render()


def spice():
    """The same table as a plain subcircuit, for quick runs before xschem."""
    out = [f".subckt comparator {' '.join(net for _, net in PORTS)}"]
    for _, rows in groups():
        for fields, _ in rows:
            if fields[1] == "c":
                name, _, plate, bottom, width, length = fields
                out.append(f"X{name} {plate} {bottom} cap_cmim w={width} l={length} m=1")
            elif fields[1] == "r":
                name, _, plus, minus, body, width, length = fields
                out.append(f"X{name} {plus} {minus} {body} rppd w={width} l={length} m=1 b=0")
            else:
                name, kind, drain, gate, source, bulk, width, length, fingers = fields
                model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
                out.append(f"X{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
                           f"ng={fingers} m=1")
    out.append(".ends")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--spice"]:
        sys.stdout.write(spice())
    else:
        target = sys.argv[1] if len(sys.argv) > 1 else "xschem/comparator.sch"
        with open(target, "w") as handle:
            handle.write(schematic())
