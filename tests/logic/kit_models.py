#!/usr/bin/env python3
"""Copy the kit's Verilog models of the cells that the given sources instantiate."""

import re
import sys


CHECK = re.compile(r"^[ \t]*\$(\w+)\s*\((.*)\);[ \t]*\n", re.M)


def edge_signal(term):
    return term.replace("posedge", "").replace("negedge", "").strip()


def with_path_delay(model, delay):
    """Give every path the same delay and drop the timing checks.

    Icarus warns about every timing check under -gspecify and only copies each
    checked signal to its delayed name, so the copies are written out instead.
    """
    copies = {}
    for kind, arguments in CHECK.findall(model):
        terms = [term.strip() for term in arguments.split(",")]
        if kind in ("setuphold", "recrem") and len(terms) == 9:
            copies[terms[7]] = edge_signal(terms[0])
            copies[terms[8]] = edge_signal(terms[1])
    model = CHECK.sub("", model)
    model = re.sub(r"=\s*\(0\.0,\s*0\.0\);", f"= ({delay},{delay});", model)
    assigns = "".join(f"\tassign {delayed} = {signal};\n" for delayed, signal in sorted(copies.items()))
    return model.replace("\nendmodule", f"\n{assigns}\nendmodule", 1)


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: kit_models.py KIT_VERILOG OUTPUT SOURCE... [--skip CELL] [--path-delay NS]")
    kit, output, *rest = sys.argv[1:]
    skip = set()
    sources = []
    delay = None
    while rest:
        item = rest.pop(0)
        if item == "--skip":
            skip.add(rest.pop(0))
        elif item == "--path-delay":
            delay = float(rest.pop(0))
        else:
            sources.append(item)

    wanted = set()
    for source in sources:
        with open(source) as text:
            wanted |= set(re.findall(r"\b(sg13g2_\w+)\s+\\?[\w$.\[\]]+\s*\(", text.read()))
    wanted -= skip

    with open(kit) as text:
        library = text.read()
    found = {}
    for match in re.finditer(r"`timescale[^\n]*\n`celldefine.*?`endcelldefine\n", library, re.S):
        name = re.search(r"^module\s+(\w+)", match.group(0), re.M)
        if name and name.group(1) in wanted:
            found[name.group(1)] = match.group(0)

    missing = wanted - set(found)
    if missing:
        sys.exit(f"kit has no model for {sorted(missing)}")
    # Icarus rejects ifnone edge paths. They go, because the conditional paths of
    # the cells used here cover every input state that moves the output.
    text = "".join(found[name] for name in sorted(found))
    text = re.sub(r"[ \t]*ifnone\s*\([^;]*;\n", "", text)
    if delay is not None:
        text = "".join(with_path_delay(model, delay) for model in
                       re.findall(r".*?`endcelldefine\n", text, re.S))
    with open(output, "w") as out:
        out.write(text)


if __name__ == "__main__":
    main()
