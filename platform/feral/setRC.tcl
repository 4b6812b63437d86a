# Wire parasitics before extraction: the kit's technology LEF values of the routing layers.
set_wire_rc -signal -layers {Metal2 Metal3}
set_wire_rc -clock -layers {Metal4 Metal5}
