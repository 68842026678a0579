* pfd bench: the enable checks, filled into the main run
* en low: up and dn held off while ref and div run
.meas tran hupmax max v(up) from=1n to={t_en_on}
.meas tran hdnmax max v(dn) from=1n to={t_en_on}
.meas tran hupbmin min v(upb) from=1n to={t_en_on}
.meas tran hdnbmin min v(dnb) from=1n to={t_en_on}
* en falling while up is high: up and dn off 1 ns later and after
.meas tran gup0 find v(up) at={t_en_off}
.meas tran gupmax max v(up) from={t_en_off_chk} to={t_stop}
.meas tran gdnmax max v(dn) from={t_en_off_chk} to={t_stop}
