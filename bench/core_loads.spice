* Wiring of the drawn dablin_core, for the benches that run its schematic
* The IMD3 rows are judged on the schematic with estimated wire loads. These are the drawn core's
* own capacitances as its C-only extraction gives them (signoff run signoff/core.toml), rounded.
Xwc1 xdut.g1 0 cparasitic c=17f
Xwc2 xdut.d1 xdut.g1 cparasitic c=9f
Xwc3 xdut.d1 0 cparasitic c=52f
Xwc4 xdut.g2 0 cparasitic c=48f
Xwc5 xdut.g2 xdut.mid cparasitic c=29f
Xwc6 xdut.mid 0 cparasitic c=85f
Xwc7 xdut.d3 xdut.mid cparasitic c=124f
Xwc8 xdut.d3 0 cparasitic c=45f
Xwc9 xdut.d3 xdut.vcas cparasitic c=43f
Xwc10 xdut.mid xdut.vcas cparasitic c=36f
Xwc11 xdut.vcas 0 cparasitic c=65f
