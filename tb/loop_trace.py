# ==============================================================================
# loop_trace.py          cycle records of the logic bench and their events
# ==============================================================================


def value_of(text):
    """Integer of a port's binary value text, or None when a bit is x or z."""
    if text and set(text) <= {"0", "1"}:
        return int(text, 2)
    return None


def unknown_bits(values, widths):
    """Bits that are not 0 or 1, as 'port[bit]', from port name to value text."""
    found = []
    for name, text in values.items():
        width = widths.get(name, 1)
        if len(text) != width:
            raise ValueError(f"{name} has {len(text)} bits, not {width}")
        for position, character in enumerate(text):
            if character not in "01":
                found.append(f"{name}[{width - 1 - position}]")
    return found


def rises(history, field, start=0):
    """Cycles where field goes from 0 to 1."""
    return [i for i in range(max(start, 1), len(history))
            if getattr(history[i], field) and not getattr(history[i - 1], field)]


def falls(history, field, start=0):
    """Cycles where field goes from 1 to 0."""
    return [i for i in range(max(start, 1), len(history))
            if not getattr(history[i], field) and getattr(history[i - 1], field)]


def search_starts(history, start=0, first_trial=0b1000):
    """Cycles where a full search begins: a divider restart with the first trial code."""
    return [i for i in rises(history, "div_rst", start) if history[i].band == first_trial]


def relock_starts(history, start=0):
    """Cycles where hold rises for a relock: no divider restart before hold falls again.

    A hold pulse that is still open at the end of the history counts only once
    it has closed.
    """
    found = []
    for i in rises(history, "hold", start):
        end = next((j for j in range(i, len(history)) if not history[j].hold), None)
        if end is not None and not any(history[j].div_rst for j in range(i, end)):
            found.append(i)
    return found


def boost_expected(history, first_trial=0b1000):
    """amp_fast as the controller must drive it in each cycle.

    It is high from every rise of enable until hold falls, and from the cycle
    before each search's first divider restart until hold falls. The search
    itself raises amp_fast one cycle before its restart, so the last cycle of
    a history cannot be told and is left out.
    """
    searches = {index - 1 for index in search_starts(history, 0, first_trial)}
    expected, boosted = [], False
    for index, record in enumerate(history[:-1]):
        if not record.enable:
            boosted = False
        elif index == 0 or not history[index - 1].enable or index in searches:
            boosted = True
        if not record.hold:
            boosted = False
        expected.append(int(boosted and record.enable and record.hold))
    return expected


def boost_misses(history, start=0):
    """Cycles from start on where amp_fast differs from boost_expected."""
    expected = boost_expected(history)
    return [index for index in range(start, len(expected))
            if history[index].amp_fast != expected[index]]
