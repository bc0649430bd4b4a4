* Headroom test fixture

xdut vdd 0 en outp fenmix

* a part outside the macro, which is no MOSFET
lcoil outp 0 8.75n
