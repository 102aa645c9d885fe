"""KLayout's report database (.lyrdb), as its DRC scripts write it."""
import xml.etree.ElementTree as ElementTree
from pathlib import Path


def read_report(path, top, what="KLayout DRC report"):
    """The rules that ran and the marker items of a report on the cell top."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise ValueError(f"{path}: no {what}") from None
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: unreadable report database ({error})") from None
    if root.tag != "report-database":
        raise ValueError(f"{path}: not a report database")
    cell = root.findtext("top-cell")
    if cell != top:
        raise ValueError(f"{path}: top cell is {cell!r}, not {top!r}")
    ran = [category.findtext("name") for category in root.findall("categories/category")]
    if not ran:
        raise ValueError(f"{path}: no rule was run")
    items = root.find("items")
    if items is None:
        raise ValueError(f"{path}: no items section")
    return ran, items.findall("item")
