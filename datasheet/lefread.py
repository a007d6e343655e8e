"""What a datasheet takes from the committed LEF (views/lef/swalt.lef): a macro's SIZE, in um."""
import re


class LefError(Exception):
    pass


def size(path, cell):
    """(width, height) of MACRO `cell`: its one SIZE statement between MACRO and END."""
    try:
        text = open(path).read()
    except OSError as e:
        raise LefError(f"{path}: {e.strerror}") from None
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise LefError(f"{path}: no MACRO {cell}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1), re.M)
    if len(sizes) != 1:
        raise LefError(f"{path}: MACRO {cell} has {len(sizes)} SIZE statements")
    try:
        return float(sizes[0][0]), float(sizes[0][1])
    except ValueError:
        raise LefError(f"{path}: MACRO {cell}: SIZE {sizes[0][0]} BY {sizes[0][1]} is not two numbers") from None
