import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SUFFIX[suffix.lower()] if suffix else 1.0)


def lines(text):
    """Joins continuation lines and yields (line number, line)."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip()))
    return joined


def parse(text):
    """Returns a list of items: ("mos", name, [d, g, s, b], model, params, line),
    ("cap", name, [a, b], farads, line) or ("text", line) for comments, .subckt, .ends and the
    extractor's ties of device-less nets."""
    items = []
    for number, line in lines(text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            items.append(("text", line))
        elif words[0][0] in "Xx" and len(words) >= 6:
            params = {}
            for word in words[6:]:
                key, equal, text_value = word.partition("=")
                if not equal:
                    raise NetlistError(f"line {number}: parameter without a value: {word!r}")
                params[key.lower()] = value(text_value)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"line {number}: a device without w or l")
            items.append(("mos", words[0], words[1:5], words[5], params, line))
        elif words[0][0] in "Cc" and len(words) == 4:
            items.append(("cap", words[0], words[1:3], value(words[3]), line))
        elif words[0].lower().startswith("rfloat") and len(words) == 4 and words[2] == "0" \
                and value(words[3]) >= 1e12:
            # the extractor's tie of a net with no device, such as a feed-through, to ground
            items.append(("text", line))
        else:
            raise NetlistError(f"line {number}: not a device, capacitor or comment: {line!r}")
    return items


def command(argv, usage, action):
    """Runs action on the text of the netlist named in argv and writes what it returns."""
    if len(argv) != 2:
        print(f"usage: {usage}", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            sys.stdout.write(action(handle.read()))
    except (OSError, NetlistError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0
