from pathlib import Path

WAVEFORM = Path(__file__).resolve().parent.parent / "src" / "shallowsupply" / "decks" / "driver_waveform.txt"


def _rows():
    return [tuple(map(float, line.split())) for line in WAVEFORM.read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def _at(rows, share):
    for (low, early), (high, late) in zip(rows, rows[1:]):
        if low <= share <= high:
            return early + (share - low) / (high - low) * (late - early)


def edge(slew, low, high, start, pairs=True):
    """PWL text of the driver waveform from low to high (V), 10 to 90% in slew (ps), starting at start (ps), read
    from the data file alone for the hand-written decks."""
    rows = _rows()
    unit = slew / (_at(rows, 0.9) - _at(rows, 0.1))
    text = [f"{start + (time - rows[0][1]) * unit:.6g}p {low + share * (high - low):.6g}" for share, time in rows]
    return ("0 {:g} ".format(low) if pairs else "") + " ".join(text)


def duration(slew):
    """Time (s) of a driver waveform edge of slew (s), start to rail, from the data file alone."""
    rows = _rows()
    return (rows[-1][1] - rows[0][1]) * slew / (_at(rows, 0.9) - _at(rows, 0.1))


def offset(share, slew):
    """Time (s) from the 50% point of a driver waveform edge of slew (s) to its crossing of share."""
    rows = _rows()
    return (_at(rows, share) - _at(rows, 0.5)) * slew / (_at(rows, 0.9) - _at(rows, 0.1))
