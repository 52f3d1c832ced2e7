#!/usr/bin/env python3
# ============================================================================
# mismatch_kit.py           kit model copy with chosen mismatch terms zeroed
# ============================================================================

# The copy links to the installed kit except for the ngspice model folder, so
# a run with PDK_ROOT set to it is a diagnostic and never a sign-off.

import argparse
import os
import pathlib
import re
import shutil

TERMS = ("delvto", "factuo", "dw", "dl")
LIBRARY = "sg13g2_moslv_mismatch.lib"


def link_tree(source, target, keep):
    # link every entry of source into target, descending only along keep
    target.mkdir(parents=True)
    for entry in source.iterdir():
        if keep and entry.name == keep[0]:
            if len(keep) == 1:
                shutil.copytree(entry, target / entry.name)
            else:
                link_tree(entry, target / entry.name, keep[1:])
        else:
            (target / entry.name).symlink_to(entry)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("terms", help="terms to zero, with commas: " + ", ".join(TERMS))
    options = parser.parse_args()

    terms = [term for term in options.terms.split(",") if term]
    unknown = [term for term in terms if term not in TERMS]
    if not terms or unknown:
        parser.error(f"unknown mismatch term: {', '.join(unknown) or '(none)'}")

    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (kit / "libs.tech/ngspice/models" / LIBRARY).is_file():
        parser.error(f"no {LIBRARY} under {kit}")

    if options.folder.exists():
        shutil.rmtree(options.folder)
    link_tree(kit, options.folder / "ihp-sg13g2", ["libs.tech", "ngspice", "models"])

    # zero the terms, and refuse a library whose lines have moved
    path = options.folder / "ihp-sg13g2/libs.tech/ngspice/models" / LIBRARY
    text = path.read_text()
    for term in terms:
        pattern = rf"^(\.param sg13g2_lv_[np]mos_{term}_mm\s*=\s*)\S+"
        text, count = re.subn(pattern, r"\g<1>0", text, flags=re.M)
        if count != 2:
            parser.error(f"{LIBRARY}: found {count} lines for {term}, expected 2")
    path.write_text(text)


if __name__ == "__main__":
    main()
