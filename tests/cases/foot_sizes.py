"""Sizes files of a kit with its [foot] table replaced or left out, written into a test's own folder."""

import re

from frieze_tile.sizes import default_sizes_file

FOOT = re.compile(r"\n\[foot\]\n(?:[^\[].*\n|\n)*?(?=\n\[)")


def with_foot(kit_name, folder, table, name="sizes.toml"):
    """The kit's sizes file with the body of [foot] replaced by table, or [foot] left out where table is None."""
    text = default_sizes_file(kit_name).read_text()
    found = FOOT.search(text)
    assert found, f"{kit_name}: no [foot] table in the designs file"
    body = "" if table is None else f"\n[foot]\n{table}\n"
    path = folder / name
    path.write_text(text[:found.start()] + body + text[found.end():])
    return path
