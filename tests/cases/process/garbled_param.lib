.LIB cap_typ
.param cap_carea = 0.9*abc
.ENDL cap_typ
