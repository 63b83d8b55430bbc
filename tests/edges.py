from pathlib import Path

WAVEFORM = Path(__file__).resolve().parent.parent / "src" / "shallowsupply" / "decks" / "driver_waveforms.txt"


def _rows(flavour="L", vdd=0.7):
    """The rows of the data file's block for flavour at vdd in TT, read from the file alone."""
    rows, inside = [], False
    for line in WAVEFORM.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "supply":
            inside = words[1:3] == ["TT", flavour] and abs(float(words[3]) - vdd) < 5e-4
            continue
        if inside:
            rows.append(tuple(map(float, words)))
    return rows


def _at(rows, share):
    for (low, early), (high, late) in zip(rows, rows[1:]):
        if low <= share <= high:
            return early + (share - low) / (high - low) * (late - early)


def edge(slew, low, high, start, pairs=True, vdd=0.7):
    """PWL text of the driver waveform at vdd from low to high (V), 10 to 90% in slew (ps), starting at start (ps),
    read from the data file alone for the hand-written decks."""
    rows = _rows(vdd=vdd)
    unit = slew / (_at(rows, 0.9) - _at(rows, 0.1))
    text = [f"{start + (time - rows[0][1]) * unit:.6g}p {low + share * (high - low):.6g}" for share, time in rows]
    return ("0 {:g} ".format(low) if pairs else "") + " ".join(text)


def duration(slew, vdd=0.7):
    """Time (s) of a driver waveform edge of slew (s) at vdd, start to rail, from the data file alone."""
    rows = _rows(vdd=vdd)
    return (rows[-1][1] - rows[0][1]) * slew / (_at(rows, 0.9) - _at(rows, 0.1))


def offset(share, slew, vdd):
    """Time (s) from the 50% point of a driver waveform edge of slew (s) at vdd to its crossing of share."""
    rows = _rows(vdd=vdd)
    return (_at(rows, share) - _at(rows, 0.5)) * slew / (_at(rows, 0.9) - _at(rows, 0.1))
