#!/usr/bin/env python3
"""Figures of the routed tamps_seq: slacks, violations and areas from the flow's reports."""
import json
import re
import sys


def metric(metrics, key):
    if key not in metrics:
        sys.exit(f"report: the flow's metrics have no {key}")
    return metrics[key]


def main(logs, reports, sta_slow, sta_fast):
    route = json.load(open(f"{logs}/5_2_route.json"))
    final = json.load(open(f"{logs}/6_report.json"))

    # the kit's DRC deck on the final GDS
    deck = open(f"{reports}/6_drc.lyrdb").read()
    described = dict(re.findall(r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", deck, re.S))
    rules = re.findall(r"<item>.*?<category>(.*?)</category>", deck, re.S)
    # Global density and fill coverage are rules of a finished chip, filled at its top level, so they are
    # counted apart; signoff's own DRC of drawn cells leaves them out too unless the cell is a finished tile.
    density = [r for r in rules if re.search(r"density|coverage", described.get(r.strip("'"), ""), re.I)]
    deck_violations = len(rules) - len(density)

    counts = {
        "router_drc": metric(route, "detailedroute__route__drc_errors"),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
        "antenna_pins": metric(route, "detailedroute__antenna__violating__pins"),
        "max_slew": metric(final, "finish__timing__drv__max_slew"),
        "max_cap": metric(final, "finish__timing__drv__max_cap"),
        "max_fanout": metric(final, "finish__timing__drv__max_fanout"),
        "setup_violations": metric(final, "finish__timing__drv__setup_violation_count"),
        "hold_violations": metric(final, "finish__timing__drv__hold_violation_count"),
        "deck_drc": deck_violations,
    }
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"density_items = {len(density)}")
    print(f"violations = {sum(int(v) for v in counts.values())}")

    for log in (sta_slow, sta_fast):
        found = re.findall(r"^(slack_\w+_ns) = (-?[\d.]+)$", open(log).read(), re.M)
        if len(found) != 1:
            sys.exit(f"report: no single slack line in {log}")
        print(f"{found[0][0]} = {found[0][1]}")

    die = metric(final, "finish__design__die__area")
    print(f"core_area_um2 = {metric(final, 'finish__design__core__area'):.1f}")
    print(f"area_um2 = {die:.1f}")
    print(f"cells = {metric(final, 'finish__design__instance__count__stdcell')}")


if __name__ == "__main__":
    main(*sys.argv[1:])
