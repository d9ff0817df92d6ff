* ----------------------------------------------------------------------------
* trim_pins.inc: trim word on t4..t0, static logic through 1 kohm
* ----------------------------------------------------------------------------
* The bench defines .param vdd and .param code.

.param t4v={vdd*floor(code/16)} t3v={vdd*(floor(code/8)-2*floor(code/16))}
.param t2v={vdd*(floor(code/4)-2*floor(code/8))} t1v={vdd*(floor(code/2)-2*floor(code/4))}
.param t0v={vdd*(code-2*floor(code/2))}
Vt4 t4s 0 {t4v}
Vt3 t3s 0 {t3v}
Vt2 t2s 0 {t2v}
Vt1 t1s 0 {t1v}
Vt0 t0s 0 {t0v}
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
