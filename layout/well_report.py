"""N-well junctions of the drawn slice, added to its extracted netlist."""

import argparse
import pathlib
import re
import sys

import klayout.db as db

# Zero-bias NWell to substrate junction of the kit's ddnwpsub diode (doutcaparea_mod, xd = 0),
# per um2 of area and per um of edge. We leave out its fixed corner term.
AREA_CAP = 70.13e-18
EDGE_CAP = 471.3e-18

GDS_LAYERS = {
    "nwell": (31, 0),
    "activ": (1, 0),
    "psd": (14, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
}
METAL3_TEXT = (30, 25)


def well_nets(gds_path):
    """Each n-well with its net name, area (um2) and edge (um)."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*pair), name) for name, pair in GDS_LAYERS.items()}
    labels = extractor.make_text_layer(layout.layer(*METAL3_TEXT), "metal3_text")

    # Well ties are N+ active in the well. Every other active piece is a device or substrate terminal.
    tie = layers["activ"] & layers["nwell"] - layers["psd"]
    diffusion = layers["activ"] - layers["poly"] - tie
    extractor.register(tie, "tie")
    extractor.register(diffusion, "diffusion")

    for layer in list(layers.values()) + [tie, diffusion]:
        extractor.connect(layer)
    extractor.connect(layers["nwell"], tie)
    extractor.connect(tie, layers["cont"])
    extractor.connect(diffusion, layers["cont"])
    extractor.connect(layers["poly"], layers["cont"])
    extractor.connect(layers["cont"], layers["metal1"])
    extractor.connect(layers["metal1"], layers["via1"])
    extractor.connect(layers["via1"], layers["metal2"])
    extractor.connect(layers["metal2"], layers["via2"])
    extractor.connect(layers["via2"], layers["metal3"])
    extractor.connect(layers["metal3"], layers["via3"])
    extractor.connect(layers["via3"], layers["metal4"])
    extractor.connect(layers["metal3"], labels)
    extractor.extract_netlist()

    unit = layout.dbu
    wells = []
    for polygon in layers["nwell"].merged().each():
        inside = db.Region(polygon)
        net = None
        for candidate in extractor.netlist().top_circuits()[0].each_net():
            shapes = extractor.shapes_of_net(candidate, layers["nwell"], True)
            if not (shapes & inside).is_empty():
                net = candidate
                break
        # A net with two labels comes back with both names joined by commas
        names = set()
        if net is not None and net.name:
            names = set(net.name.split(","))
        wells.append({
            "names": sorted(names),
            "area": polygon.area() * unit * unit,
            "edge": polygon.perimeter() * unit,
        })
    return wells


def junction_fF(area, edge):
    return (AREA_CAP * area + EDGE_CAP * edge) * 1e15


def netlist_nets(text):
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxMmCcRr" and not line.startswith("*"):
            nets.update(field for field in fields[1:] if "=" not in field)
        if fields and fields[0].lower() == ".subckt":
            nets.update(fields[2:])
    return nets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("extracted", help="Magic's netlist of the slice")
    parser.add_argument("netlist", help="netlist to write, with the well junctions")
    parser.add_argument("report", help="well report to write")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--nets", default="BL0 BLB0 BL1 BLB1 DL DLB", help="nets always listed, with or without wells")
    args = parser.parse_args()

    wells = well_nets(args.gds)
    if not wells:
        sys.exit("well report: no NWell in " + args.gds)

    extracted = pathlib.Path(args.extracted).read_text()
    if ".ends" not in extracted.lower():
        sys.exit("well report: no subcircuit in " + args.extracted)
    nets = {net.upper(): net for net in netlist_nets(extracted)}
    if args.ground.upper() not in nets:
        sys.exit(f"well report: ground {args.ground} is not in {args.extracted}")

    totals = {}
    lines = []
    for index, well in enumerate(sorted(wells, key=lambda item: (item["names"], item["area"]))):
        if len(well["names"]) != 1:
            sys.exit(f"well report: well {index} ({well['area']:.2f} um2) is on nets {well['names'] or 'none'}, not one")
        name = well["names"][0]
        if name.upper() not in nets:
            sys.exit(f"well report: net {name} is not in {args.extracted}")
        capacitance = junction_fF(well["area"], well["edge"])
        totals.setdefault(name, [0, 0.0, 0.0, 0.0])
        total = totals[name]
        total[0] += 1
        total[1] += well["area"]
        total[2] += well["edge"]
        total[3] += capacitance
        lines.append(f"cwell{index} {nets[name.upper()]} {nets[args.ground.upper()]} {capacitance:.4g}f")

    # Junctions go in ahead of the first .ends, which closes the slice
    position = re.search(r"^\.ends", extracted, re.IGNORECASE | re.MULTILINE).start()
    header = "* n-well junctions from layout/well_report.py, zero bias\n"
    pathlib.Path(args.netlist).write_text(extracted[:position] + header + "\n".join(lines) + "\n" + extracted[position:])

    rows = ["net     wells  area_um2  edge_um  junction_fF"]
    for name in args.nets.split() + sorted(set(totals) - set(args.nets.split())):
        count, area, edge, capacitance = totals.get(name, [0, 0.0, 0.0, 0.0])
        rows.append(f"{name:<7} {count:>5}  {area:8.2f}  {edge:7.2f}  {capacitance:11.2f}")
    report = "\n".join(rows) + "\n"
    pathlib.Path(args.report).write_text(report)
    print(report, end="")


if __name__ == "__main__":
    main()
