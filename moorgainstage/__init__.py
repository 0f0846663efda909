# ---------------------------------------------------------------------------
# __init__.py  moorgainstage measurement and trim package
# ---------------------------------------------------------------------------

# leaf cells of the whole macro, in the order their netlists are joined
CELLS = ["ota", "cmfb", "bias", "refgen", "clkgen", "switches", "topplate", "caparray", "trimdac"]
