# ==============================================================================
# postdiv_view.py        out_sel codes that the postdiv can sample
# ==============================================================================
import itertools

RATE_GHZ    = {0b00: 2.0, 0b01: 1.0, 0b11: 0.5, 0b10: 0.5}
SYNC_CYCLES = 4             # reference cycles for a bit to pass the postdiv synchroniser


def bit_changes(initial, trace):
    """Bit changes (cycle, bit, value) of a trace of (cycle, code) samples.

    Each code is compared with the one before it, starting from initial.
    """
    if initial not in RATE_GHZ:
        raise ValueError(f"initial code {initial!r} is not a 2-bit code")
    changes = []
    previous_code, previous_cycle = initial, None
    for cycle, code in trace:
        if code not in RATE_GHZ:
            raise ValueError(f"code {code!r} at cycle {cycle} is not a 2-bit code")
        if previous_cycle is not None and cycle <= previous_cycle:
            raise ValueError(f"cycle {cycle} does not follow cycle {previous_cycle}")
        for bit in (0, 1):
            if (code ^ previous_code) >> bit & 1:
                changes.append((cycle, bit, code >> bit & 1))
        previous_code, previous_cycle = code, cycle
    return changes


def possible_orders(changes):
    """Orders in which the postdiv can see the changes.

    A change reaches the postdiv 0 to SYNC_CYCLES cycles after it is launched,
    so two changes can swap unless they are SYNC_CYCLES or more apart. Changes
    of one bit keep their order.
    """
    for order in itertools.permutations(range(len(changes))):
        position = {index: place for place, index in enumerate(order)}
        feasible = True
        for first, second in itertools.combinations(range(len(changes)), 2):
            cycle_a, bit_a, _ = changes[first]
            cycle_b, bit_b, _ = changes[second]
            must_lead = cycle_a + SYNC_CYCLES <= cycle_b or bit_a == bit_b
            if must_lead and position[first] > position[second]:
                feasible = False
                break
        if feasible:
            yield order


def seen_codes(initial, changes):
    """Every code that the postdiv can hold while the changes pass."""
    seen = {initial}
    for order in possible_orders(changes):
        code = initial
        for index in order:
            _, bit, value = changes[index]
            code = (code & ~(1 << bit)) | (value << bit)
            seen.add(code)
    return seen


def faster_codes(old, new, trace):
    """Codes seen on the way from old to new that are faster than both settings."""
    for code in (old, new):
        if code not in RATE_GHZ:
            raise ValueError(f"code {code!r} is not a 2-bit code")
    limit = max(RATE_GHZ[old], RATE_GHZ[new])
    changes = bit_changes(old, trace)
    if len(changes) > 8:
        raise ValueError(f"{len(changes)} bit changes is too many for one write")
    return sorted(code for code in seen_codes(old, changes) if RATE_GHZ[code] > limit)
