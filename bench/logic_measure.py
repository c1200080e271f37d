import math

ACQUIRE = 64           # counted samples a window
TRACK = 512
FIRST_SLOT = 2         # edges from the first edge after RST_N rises to a window's first slot


class TraceError(ValueError):
    pass


def window_length(acquire):
    return ACQUIRE if acquire else TRACK


def window_ends(release, speeds):
    """Edges at which windows end, given the first edge after release and SPEED held before each edge.

    A window's first slot takes SPEED and drops its sample, then 64 or 512 slots are counted and
    the last of them moves the code.
    """
    if release < 0 or release >= len(speeds):
        raise TraceError(f"release edge {release} is outside a trace of {len(speeds)} edges")
    ends = []
    start = release + FIRST_SLOT
    while start < len(speeds):
        end = start + window_length(speeds[start])
        if end >= len(speeds):
            break
        ends.append(end)
        start = end + 1
    return ends


def changes(codes):
    """(edge, step) for every edge that moved the code; codes[k] is the code held before edge k."""
    if not codes:
        raise TraceError("empty code trace")
    return [(edge, codes[edge + 1] - codes[edge]) for edge in range(len(codes) - 1)
            if codes[edge + 1] != codes[edge]]


def stray_changes(codes, ends):
    """Changes that fall off a window's end or move the code by more than one step."""
    allowed = set(ends)
    return [(edge, step) for edge, step in changes(codes) if edge not in allowed or abs(step) != 1]


def worst_error(errors, start, stop):
    """Largest |OUT against the setpoint| in dB held before edges start to stop - 1."""
    if start < 0 or stop > len(errors) or start >= stop:
        raise TraceError(f"edges {start} to {stop} are not inside a trace of {len(errors)}")
    worst = 0.0
    for error in errors[start:stop]:
        if math.isnan(error):
            raise TraceError("error trace holds nan")
        worst = max(worst, abs(error))
    return worst


def changes_between(codes, start, stop):
    if start < 0 or stop > len(codes) or start >= stop:
        raise TraceError(f"edges {start} to {stop} are not inside a trace of {len(codes)}")
    return sum(1 for edge, _ in changes(codes) if start <= edge < stop - 1)


def error_db(output_peak, setpoint):
    if setpoint <= 0.0:
        raise TraceError("setpoint must be positive")
    if output_peak <= 0.0:
        return -math.inf
    return 20.0 * math.log10(output_peak / setpoint)
