"""Sizes files of a kit with its [logic] table replaced or left out, written into a test's own folder."""

import re

from frieze_tile.sizes import default_sizes_file

LOGIC = re.compile(r"\n\[logic\]\n(?:[^\[].*\n|\n)*?(?=\n\[)")


def logic_table(kit_name):
    """The body of the kit's [logic] table as it stands in the designs file."""
    found = LOGIC.search(default_sizes_file(kit_name).read_text())
    assert found, f"{kit_name}: no [logic] table in the designs file"
    return found.group(0).split("[logic]\n", 1)[1]


def with_logic(kit_name, folder, table, name="sizes.toml"):
    """The kit's sizes file with the body of [logic] replaced by table, or [logic] left out where table is None."""
    text = default_sizes_file(kit_name).read_text()
    found = LOGIC.search(text)
    assert found, f"{kit_name}: no [logic] table in the designs file"
    body = "" if table is None else f"\n[logic]\n{table}\n"
    path = folder / name
    path.write_text(text[:found.start()] + body + text[found.end():])
    return path
