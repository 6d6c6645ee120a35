.LIB res_typ
.param rsh_rppd = 0260
.ENDL res_typ
