* power-down current from every supply over two windows of eight clock periods, after the floating
* nodes have settled; the including deck sets settled, late and window_end
.meas tran ipd_dda avg i(vvdda) from={settled} to={late}
.meas tran ipd_ddd avg i(vvddd) from={settled} to={late}
.meas tran ipd_ref avg i(vvref) from={settled} to={late}
.meas tran ipd_header avg i(vvddl) from={settled} to={late}
.meas tran ipd_late_dda avg i(vvdda) from={late} to={window_end}
.meas tran ipd_late_ddd avg i(vvddd) from={late} to={window_end}
.meas tran ipd_late_ref avg i(vvref) from={late} to={window_end}
.meas tran pd_current_ua param='-(ipd_dda + ipd_ddd + ipd_ref) * 1e6'
.meas tran pd_current_late_ua param='-(ipd_late_dda + ipd_late_ddd + ipd_late_ref) * 1e6'
.meas tran pd_drift_ua param='pd_current_late_ua - pd_current_ua'
.meas tran pd_vdda_ua param='-ipd_dda * 1e6'
.meas tran pd_vddd_ua param='-ipd_ddd * 1e6'
.meas tran pd_vref_ua param='-ipd_ref * 1e6'
.meas tran pd_header_ua param='ipd_header * 1e6'
