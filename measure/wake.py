"""Wake-up time from the codes read after pd falls"""


def wake_cycle(samples, settled, tolerance=1):
    """Return the first sample after which every code lies within `tolerance` of its level's settled code.

    samples holds (cycle, level, code) in cycle order; settled maps each level to its settled code,
    or to the codes a level sitting on a transition reads in turn, which may differ by one at most.
    A sample then counts as settled only within `tolerance` of every one of them.
    """
    if not samples:
        raise ValueError("no samples")
    cycles = [cycle for cycle, _, _ in samples]
    if cycles != sorted(cycles) or len(set(cycles)) != len(cycles):
        raise ValueError("the samples must be in rising cycle order, one a cycle")
    references = {}
    for level, codes in settled.items():
        codes = sorted(set(codes)) if isinstance(codes, (list, tuple, set, frozenset)) else [codes]
        if not codes or codes[-1] - codes[0] > 1:
            raise ValueError(f"level {level} settles at codes {codes}, more than one code apart")
        references[level] = codes
    last_wrong = None
    for cycle, level, code in samples:
        if level not in references:
            raise ValueError(f"level {level} has no settled code")
        if not 0 <= code <= 31 or code != int(code):
            raise ValueError(f"code {code} is not an integer from 0 to 31")
        if any(abs(code - reference) > tolerance for reference in references[level]):
            last_wrong = cycle
    if last_wrong == cycles[-1]:
        raise ValueError("the last sample is still wrong, so the record ends before the wake-up")
    return cycles[0] if last_wrong is None else cycles[cycles.index(last_wrong) + 1]


def valid_cycle(samples, vdd, margin=0.1):
    """Return the first sample at which valid reads high and stays high to the end.

    samples holds (cycle, volts) in cycle order. A reading farther than margin * vdd from both
    rails is an unknown level and fails, as do a valid that never rises and one that falls again.
    """
    if not samples:
        raise ValueError("no samples")
    cycles = [cycle for cycle, _ in samples]
    if cycles != sorted(cycles) or len(set(cycles)) != len(cycles):
        raise ValueError("the samples must be in rising cycle order, one a cycle")
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V is not positive")
    levels = []
    for cycle, volts in samples:
        if abs(volts) <= margin * vdd:
            levels.append(False)
        elif abs(volts - vdd) <= margin * vdd:
            levels.append(True)
        else:
            raise ValueError(f"valid reads {volts:.3f} V at sample {cycle}, neither low nor high")
    if True not in levels:
        raise ValueError("valid never rises")
    first = levels.index(True)
    if not all(levels[first:]):
        raise ValueError(f"valid falls again after sample {cycles[first]}")
    return cycles[first]
