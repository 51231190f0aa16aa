# ------------------------------------------------------------------
# channel_text.py  whole-channel deck text for command benches
# ------------------------------------------------------------------

import re


class DeckError(Exception):
    pass


def top_without_includes(root):
    """circuits/urbeam.sp less its .include lines, since the netlist holds the blocks."""
    text = (root / "circuits" / "urbeam.sp").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def harness_for_run(root, folder):
    """benches/harness.sp with the sequencer's Icarus file linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the file is named
    by a short link here.
    """
    link = folder / "urbeam_seq.vvp"
    target = root / "rtl" / "urbeam_seq.vvp"
    if not target.is_file():
        raise DeckError(f"{target} is missing; run make rtl first")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(target)
    text = (root / "benches" / "harness.sp").read_text()
    text, count = re.subn(r"\$ROOT/rtl/urbeam_seq\.vvp", "./urbeam_seq.vvp", text)
    if count != 1:
        raise DeckError("benches/harness.sp does not name $ROOT/rtl/urbeam_seq.vvp once")
    return text
