* nodeset.inc: start Newton at mid-supply on the pseudo-resistor nodes
* The trim bench retries a failed operating point with these guesses: at ss,
* 27 C and code 31 the plain operating point lands on NaN, while at ss_cold the
* guesses themselves make it fail, so neither form serves every point.
.nodeset v(xdut.o1)={vdd/2} v(xdut.o2)={vdd/2} v(out)={vdd/2}
.nodeset v(xdut.xlna.x1.inn)={vdd/2} v(xdut.xs2.x1.inn)={vdd/2}
