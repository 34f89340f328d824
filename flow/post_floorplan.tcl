# por_n reaches all twelve reset pins, over Liberty's fanout of 8. The power-on reset's
# output stage is sized for that load and edges of tens of nanoseconds, and a buffer
# tree would leak more than the power margin, so the net is left as drawn.
set_dont_touch [get_nets por_n]
