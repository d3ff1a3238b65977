import os
import re
import xml.etree.ElementTree as ElementTree

DEFAULT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                       "sg13g2.lyp")
SOURCE = re.compile(r"^(\d+)/(\d+)$")


def read(path=None):
    """Layers of a KLayout layer properties file, 'Activ.drawing' to (1, 0)."""
    path = path or DEFAULT
    if not os.path.isfile(path):
        raise RuntimeError(f"no layer table: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"layer table {path} does not parse: {error}") from None
    if root.tag != "layer-properties":
        raise RuntimeError(f"layer table {path} is not a KLayout layer properties file")

    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = SOURCE.match(source)
        if not name or not match:
            raise RuntimeError(f"layer table {path}: cannot read the entry {name!r} with source {source!r}")
        if name in table and table[name] != (int(match[1]), int(match[2])):
            raise RuntimeError(f"layer table {path}: {name} is listed twice with different sources")
        table[name] = (int(match[1]), int(match[2]))
    if not table:
        raise RuntimeError(f"layer table {path} lists no layers")
    return table


def layer(table, name, purpose="drawing"):
    key = f"{name}.{purpose}"
    if key not in table:
        raise RuntimeError(f"the layer table has no {key}")
    return table[key]
