"""Regenerate ``sg13g2.json`` (rule values and layer map) from the kit.

    python -m sorouteloop.rules.make_table

Rule values come from the kit's ``sg13g2_tech_mod.json`` (key ``drc_rules``, the numbers
run_drc.py uses), renamed to the kit's rule names (``M1_b`` -> ``M1.b``); rules that only the
maximal deck states with a value (``M2.c1``, ``Gat.c``...) are read from its rule texts. Layer numbers come
from the kit's layer properties file ``sg13g2.lyp``. Nothing is typed by hand.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from sorouteloop import kit

TABLE = Path(__file__).with_name("sg13g2.json")

# Layers the generators draw or the checks read (kit names, purpose after the dot).
LAYERS = [
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "nSD.drawing", "pSD.drawing",
    "NWell.drawing", "prBoundary.boundary",
    "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing",
    "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "Via2.drawing",
    "Metal3.drawing", "Metal3.pin", "Metal3.text",
    "Via3.drawing", "Metal4.drawing",
]


def rule_name(key: str) -> str:
    """``M1_b`` -> ``M1.b``, ``AFil_g_w`` -> ``AFil.g_w`` (the kit's written names)."""
    return key.replace("_", ".", 1) if "_" in key else key


def read_kit_rules() -> dict[str, float]:
    data = json.loads(kit.tech_json().read_text())
    return {rule_name(k): v for k, v in data["drc_rules"].items()}


def read_maximal_rules() -> dict[str, float]:
    """Rules whose values only the maximal deck states (e.g. M2.c1), from its output texts."""
    text = kit.maximal_deck().read_text()
    found = re.findall(r'output\("([A-Za-z0-9._]+)", "[^"]*= *([0-9.]+)"\)', text)
    return {name: float(value) for name, value in found}


def read_kit_layers() -> dict[str, list[int]]:
    text = kit.layer_props().read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    found = {name: [int(a), int(b)] for name, a, b in pairs}
    missing = [n for n in LAYERS if n not in found]
    if missing:
        raise kit.KitError(f"layer(s) {missing} not in {kit.layer_props()}")
    return {n: found[n] for n in LAYERS}


def build() -> dict:
    rules = read_kit_rules()
    extra = {k: v for k, v in sorted(read_maximal_rules().items()) if k not in rules}
    return {
        "source": {"rules": str(kit.tech_json().relative_to(kit.root())),
                   "layers": str(kit.layer_props().relative_to(kit.root())),
                   "rules_only_in_maximal_deck": str(kit.maximal_deck().relative_to(kit.root()))},
        "rules": {**rules, **extra},
        "rules_only_in_maximal_deck": sorted(extra),
        "layers": read_kit_layers(),
    }


def main() -> int:
    TABLE.write_text(json.dumps(build(), indent=1, sort_keys=True) + "\n")
    print(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
