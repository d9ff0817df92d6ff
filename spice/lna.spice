* ----------------------------------------------------------------------------
* lna.spice: first stage with its feedback loop closed
* ----------------------------------------------------------------------------
* lna_core is the drawn cell; its out and fb stay apart so that loop_lna can
* break the loop on the extracted layout.

.subckt lna vdd vss in vcm ib out rst
x1 vdd vss in vcm ib out out rst lna_core
.ends lna
