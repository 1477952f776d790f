"""Reading the one subcircuit of a flat extracted netlist."""


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks dropped, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def one_subckt(text):
    """Returns the .subckt line, the numbered lines of its body and the .ends line."""
    lines = logical_lines(text)
    heads = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")
    if any(not line.lower().startswith(".end") for _, line in lines[ends[0] + 1:]):
        raise NetlistError("elements after .ends")
    return lines[heads[0]][1], lines[heads[0] + 1:ends[0]], lines[ends[0]][1]
