#!/usr/bin/env python3

import argparse
import sys

from netlists import NetlistError, flatten, junction_areas, read_extracted

# Added capacitance of each net in fF, under its extracted name
BUDGETS = {
    "kowhai_core": [
        ("gp", 40), ("gn", 40),
        ("outn1", 150), ("outp1", 150), ("outn2", 150), ("outp2", 150),
        ("inp", 10), ("inn", 10),
        ("xin_ptail", 80), ("xin_ntail", 80),
        ("zg", 20),  # zd and zg are one net
        ("out", 100),
    ],
    # The banks' plates are devices' own nets, so inp's wiring is what the drawing adds.
    "kowhai_rc": [("inp", 30)],
}
SCHEMATICS = {"kowhai_core": "spice/core.spice", "kowhai_rc": "spice/rc_network.spice"}


def budget_rows(extracted, schematic, cell="kowhai_core"):
    _, devices, wires = read_extracted(extracted, cell)
    _, schematic_devices = flatten(schematic, cell)

    wiring = {}
    for wire in wires:
        for net in (wire.first, wire.second):
            wiring[net] = wiring.get(net, 0.0) + wire.farads
    drawn = set(wiring) | {net for device in devices for net in device.nets}
    drawn_areas = junction_areas(devices)
    schematic_nets = {net for device in schematic_devices for net in device.nets}
    schematic_areas = junction_areas(schematic_devices)

    rows = []
    for net, budget in BUDGETS[cell]:
        if net not in drawn:
            raise NetlistError(f"{extracted}: no net {net}")
        if net not in schematic_nets:
            raise NetlistError(f"{schematic}: no net {net}")
        added = wiring.get(net, 0.0) * 1e15
        rows.append((net, added, budget, drawn_areas.get(net, 0.0), schematic_areas.get(net, 0.0)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring capacitance of a drawn cell's budgeted nets from Magic's extraction, "
                    "and their junction areas against the schematic's")
    parser.add_argument("extracted", help="Magic's flat netlist of the cell")
    parser.add_argument("--cell", default="kowhai_core", choices=sorted(BUDGETS))
    parser.add_argument("--schematic", help="the cell's schematic (default: its file under spice/)")
    args = parser.parse_args(argv)

    try:
        rows = budget_rows(args.extracted, args.schematic or SCHEMATICS[args.cell], args.cell)
    except NetlistError as error:
        print(f"net_budget: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<10} {'added_ff':>9} {'budget_ff':>9} {'state':<5} "
          f"{'ad_as_drawn_um2':>15} {'ad_as_schematic_um2':>19} {'ad_as_added_um2':>15}")
    for net, added, budget, drawn, schematic in rows:
        state = "over" if added > budget else "ok"
        difference = round(drawn - schematic, 3) + 0.0  # no -0.000
        print(f"{net:<10} {added:9.2f} {budget:9.0f} {state:<5} "
              f"{drawn:15.3f} {schematic:19.3f} {difference:15.3f}")
    over = [row[0] for row in rows if row[1] > row[2]]
    print(f"net_budget: {args.cell}: {len(over)} of {len(rows)} nets over budget" + (f" ({', '.join(over)})" if over else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
