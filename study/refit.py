# Report of the fits of the reduction against an earlier commit

"""Read the changed fits that the parts of study/refit.tcl write, evaluate
E of the earlier and of today's fit on the same response in 50-digit
arithmetic, and write the report.

    python3 study/refit.py REPORT EARLIER TODAY DATE CHANGED...
"""

import sys

from mpmath import factorial, mp, mpf, nstr

mp.dps = 50


def tcl_list(text):
    """Give the elements of a Tcl list, braces kept inside elements."""
    items = []
    index = 0
    while index < len(text):
        while index < len(text) and text[index].isspace():
            index += 1
        if index >= len(text):
            break
        if text[index] == "{":
            depth = 1
            end = index + 1
            while depth:
                if end >= len(text):
                    raise ValueError("unbalanced braces in: " + text[:80])
                if text[end] == "{":
                    depth += 1
                elif text[end] == "}":
                    depth -= 1
                end += 1
            items.append(text[index + 1:end - 1])
            index = end
        else:
            end = index
            while end < len(text) and not text[end].isspace():
                end += 1
            items.append(text[index:end])
            index = end
    return items


def misfit(response, fit):
    """Give E, the integral of the squared difference, of a fit to a response."""
    terms = []
    for term in tcl_list(response):
        a, tau, power = tcl_list(term)
        a, tau, power = mpf(a), mpf(tau), int(power)
        if tau == 0:
            continue
        if power == 0:
            terms.append((-a, 0, 1 / tau))
        else:
            terms.append((a / tau, 1, 1 / tau))
    x1, y1, y2 = (mpf(value) for value in tcl_list(fit))
    terms.append((x1, 0, 1 / y1))
    terms.append((1 - x1, 0, 1 / y2))
    total = mpf(0)
    for c, p, r in terms:
        for d, q, s in terms:
            total += c * d * factorial(p + q) / (r + s) ** (p + q + 1)
    return total


def main(arguments):
    if len(arguments) < 5:
        raise SystemExit(__doc__)
    report, earlier, today, date = arguments[:4]
    rows = []
    failed = []
    counts = None
    for changed in arguments[4:]:
        found = None
        with open(changed) as source:
            lines = [tcl_list(line.strip()) for line in source]
        for items in lines:
            if items[0] == "counts":
                found = dict(zip(tcl_list(items[1])[0::2], (int(value) for value in tcl_list(items[1])[1::2])))
        if found is None:
            raise SystemExit("refit: " + changed + " has no counts line")
        counts = found if counts is None else {key: counts[key] + found[key] for key in counts}
        for items in lines:
            if items[0] == "counts":
                continue
            where, node, move, response, old, new = items[:6]
            if move == "failed":
                failed.append((where, node, misfit(response, new)))
                continue
            rows.append((where, node, float(move), misfit(response, old), misfit(response, new)))
    print("refit: %d changed fits read, %d where the earlier package fails" % (len(rows), len(failed)))

    lower = [row for row in rows if row[4] < row[3]]
    higher = [row for row in rows if row[4] >= row[3]]
    lines = [
        "# Fits against the earlier reduction",
        "",
        "`study/refit.tcl` and `study/refit.py` write this file. Run them again rather than editing it.",
        "",
        "The report fits every node of every committed case and of the fit set with today's reduction, and fits the same response again with the reduction of commit `%s`. A fit has changed where its 50%% crossing or either of its slews moved by more than 1e-6 of itself. E of both fits, the integral of the squared difference from the response, is evaluated again in 50-digit arithmetic, so that a change of E below the rounding of double precision still has its sign." % earlier,
        "",
        "The sources are those of the ideal-source study with each pin model, a step at the driver pin, an exponential of 20 ps behind 3 kΩ and a step behind 3 kΩ, each with both pin models, at both edges.",
        "",
        "## This run",
        "",
        "| item | value |",
        "|---|---|",
        "| today's commit | %s |" % today,
        "| earlier commit | %s |" % earlier,
        "| date | %s |" % date,
        "",
        "## Results",
        "",
        "| figure | count |",
        "|---|---|",
        "| fits compared | %s |" % counts["fits"],
        "| fits within 1e-6 | %s |" % counts["same"],
        "| fits changed, today's E lower | %d |" % len(lower),
        "| fits changed, today's E not lower | %d |" % len(higher),
        "| fits where the earlier reduction fails | %d |" % len(failed),
        "| nodes compared where both passes ran | %s |" % counts["nodes"],
        "| nodes whose delay or slews moved by more than 1e-6 | %s |" % counts["nodes_moved"],
        "",
        "A node moves where its own fit or a fit between it and the driver pin changed.",
        "",
    ]
    for title, chosen in (("Changed fits where today's E is not lower", higher), ("Changed fits where today's E is lower", lower)):
        lines += ["## " + title, "", "| source | node | move | E earlier (s) | E today (s) |", "|---|---|---|---|---|"]
        for where, node, move, old, new in sorted(chosen, key=lambda row: -row[2]):
            lines.append("| %s | `%s` | %.2e | %s | %s |" % (where, node, move, nstr(old, 6), nstr(new, 6)))
        lines.append("")
    lines += ["## Fits where the earlier reduction fails", "", "| source | node | E today (s) |", "|---|---|---|"]
    for where, node, new in failed:
        lines.append("| %s | `%s` | %s |" % (where, node, nstr(new, 6)))
    lines.append("")
    with open(report, "w") as target:
        target.write("\n".join(lines))
    print("refit: wrote " + report)


if __name__ == "__main__":
    main(sys.argv[1:])
