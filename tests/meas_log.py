"""ngspice .meas figures read from a log, for the tests' own benches"""


def read_measures(log: str, names: tuple, error: type, optional: tuple = ()) -> dict:
    """Every measure of names that the log prints as 'name = value'; a missing one fails unless optional."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in names and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise error(f"garbled measure {line.strip()!r}") from None
    missing = [name for name in names if name not in optional and name not in found]
    if missing:
        raise error(f"the log has no {', '.join(missing)}")
    return found
