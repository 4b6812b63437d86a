"""What the characteriser makes of each cell: output functions, or the kind of a cell with none."""

FUNCTIONS = {
    "fe_inv_1": {"Y": "!A"},
}

# Cells without logic appear with area and supply pins, as the kit's fill cells do.
PHYSICAL = {
    "fe_tap": {"dont_touch": "true", "dont_use": "true"},
    "fe_fill_1": {"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
    "fe_fill_2": {"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
    "fe_fill_4": {"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
}
