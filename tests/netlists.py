# =============================================================================
# netlists.py : subcircuit reader shared by the bench tests
# =============================================================================


def subcircuits(text, kinds="Xx"):
    """Ports and the lines whose names start with one of kinds, of each subcircuit, as word lists."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            found[current] = (words[2:], [])
        elif words[:1] == [".ends"]:
            current = None
        elif current and words and words[0][0] in kinds:
            found[current][1].append(words)
    return found
