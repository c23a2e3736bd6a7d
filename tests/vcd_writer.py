"""Writes VCD text in the form that ngspice's eprvcd gives, for the reader's tests."""

WINDOW = 16e-9
PHASE = 2e-9


def vcd(codes, prefix="xdig.", windows=None, drop=(), garble_time=False):
    """codes: [(code, valid, src)] in the order the output register takes them, one per window from window 2."""
    names = ["d_smp", "code_valid", "code_src"] + [f"code{bit}" for bit in range(7)]
    names = [name for name in names if name not in drop]
    identifiers = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 fs $end"]
    lines += [f"$var wire 1 {identifiers[name]} {prefix}{name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{identifiers[name]}" for name in names] + ["$end"]
    count = windows if windows is not None else len(codes) + 2
    for window in range(count):
        start = 1e-9 + window * WINDOW
        changes = {"d_smp": "1"}
        if window >= 2 and window - 2 < len(codes):
            value, valid, src = codes[window - 2]
            changes["code_valid"] = "1" if valid else "0"
            changes["code_src"] = "1" if src == "B" else "0"
            for bit in range(7):
                changes[f"code{bit}"] = "1" if value >> bit & 1 else "0"
        stamp = f"#{round((start + 0.3e-9) * 1e15)}" if not garble_time else "#12x"
        lines.append(stamp)
        lines += [f"{level}{identifiers[name]}" for name, level in changes.items() if name in identifiers]
        lines.append(f"#{round((start + PHASE + 0.3e-9) * 1e15)}")
        if "d_smp" in identifiers:
            lines.append(f"0{identifiers['d_smp']}")
    return "\n".join(lines) + "\n"
