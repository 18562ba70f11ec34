"""Lines of a SPICE deck with its continuation lines joined, for the wiring tests."""


def joined_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines
