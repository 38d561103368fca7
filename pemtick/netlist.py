from pathlib import Path

TOP = Path(__file__).resolve().parents[1] / "circuits" / "pemtick.sp"


def bits(name, value, count):
    """Code bits as nets name0, name1, ... with their levels, least significant first."""
    return {f"{name}{index}": (value >> index) & 1 for index in range(count)}


def top_cell(path=TOP):
    """Ports and body of the pemtick subcircuit, with continuation lines joined and comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    if not lines or not lines[0].lower().startswith(".subckt pemtick ") or lines[-1].lower() != ".ends pemtick":
        raise ValueError(f"{path} does not hold the subcircuit pemtick")
    return lines[0].split()[2:], lines[1:-1]
