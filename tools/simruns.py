# ----------------------------------------------------------------------------
# simruns.py   Reading signoff sim output for the generated documents
# ----------------------------------------------------------------------------

import re
import subprocess

FIGURE = re.compile(r"([\w.+-]+)=(\S.*)")


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()


def commit_name():
    """Short hash of HEAD, marked when the tree holds uncommitted changes."""
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain"):
        commit += " with uncommitted changes"
    return commit


def wrap(text, width=76):
    """Lines of a paragraph for the generated documents."""
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def escape(text):
    """Text safe inside reStructuredText markup."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def summaries(lines, bench, corner):
    """Summary lines of one bench at one corner, and the faults among them.

    signoff prints one summary line for the plain run and one more for each
    parameter value, mismatch sample or supply and temperature that the run
    asks for. Each line gives its label (the text between the corner and the
    colon, empty for the plain run) with its (name, value) pairs, or with its
    fault, which takes the place of the figures.
    """
    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)}( [^:]*)?: (.*)$")
    figures, faults = [], []
    for line in lines:
        match = pattern.match(line)
        if not match:
            continue
        label = (match.group(1) or "").strip()
        # signoff shortens a long summary to its first figures and a count
        # of the rest, which stay in the run's own log
        text = re.sub(r" and \d+ more$", "", match.group(2))
        pairs = [FIGURE.fullmatch(word) for word in text.split(", ")]
        if not all(pairs):
            faults.append((label, match.group(2)))
            continue
        figures.append((label, [pair.groups() for pair in pairs]))
    return figures, faults


def sim(command, log, bench, corner):
    """Run one signoff sim, keep its output in log, and read it.

    Gives the summary lines, the reason the run failed (None if it did not),
    the row lines and signoff's closing line about the netlist. A row that
    the figures miss is not a failed run.
    """
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n" + output)

    lines = output.splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    last = next((line for line in reversed(lines) if line.strip()), f"exit status {done.returncode}")
    summary, faults = summaries(lines, bench, corner)

    failed = "; ".join(text for _, text in faults) or None
    if not summary and not faults:
        failed = last
    elif done.returncode and not failed and not any(", missed" in row for row in rows):
        failed = last
    return {"summary": summary, "failed": failed, "rows": rows, "netlist": netlist_line(lines)}


def netlist_line(lines):
    return next((line for line in lines if line.startswith("Not a sign-off.")), "")


def schematic_blocks(line):
    """The cells that signoff's closing line names as simulated schematics."""
    plain = re.match(r"Not a sign-off\. Schematic of ([^;]*);", line)
    return set(plain.group(1).split(", ")) if plain else set()


def numbers(summary):
    """The scalar figures of summary lines; a vector's range (2e-08..7e-08)
    is left out."""
    figures = {}
    for _, pairs in summary:
        for key, value in pairs:
            if ".." not in value:
                figures[key] = float(value)
    return figures


def read_log(log, bench, corner):
    """A run that sim() saved, read back as sim() read it. The saved log keeps
    no exit status, so a log with no summary or with a fault counts as failed."""
    with open(log) as stream:
        lines = stream.read().splitlines()[1:]
    summary, faults = summaries(lines, bench, corner)
    last = next((line for line in reversed(lines) if line.strip()), "empty log")
    failed = "; ".join(text for _, text in faults) or (None if summary else last)
    return {"summary": summary, "failed": failed,
            "rows": [line for line in lines if line.startswith("row ")],
            "netlist": netlist_line(lines)}
