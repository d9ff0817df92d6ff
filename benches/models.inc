* models.inc: typical kit models for hand runs
* signoff drops these lines and loads each corner's own sections.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
