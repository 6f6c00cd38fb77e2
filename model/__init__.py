"""Edge-by-edge model of the plumb-edge loop around its RTL."""
