* extremes of the floating nodes after the first frame has started
.meas tran top_p_min_v min v(xadc.xcore.top_p) from={tfirst}
.meas tran top_p_max_v max v(xadc.xcore.top_p) from={tfirst}
.meas tran top_n_min_v min v(xadc.xcore.top_n) from={tfirst}
.meas tran top_n_max_v max v(xadc.xcore.top_n) from={tfirst}
.meas tran lsb_p_min_v min v(xadc.xcore.lsb_p) from={tfirst}
.meas tran lsb_p_max_v max v(xadc.xcore.lsb_p) from={tfirst}
.meas tran lsb_n_min_v min v(xadc.xcore.lsb_n) from={tfirst}
.meas tran lsb_n_max_v max v(xadc.xcore.lsb_n) from={tfirst}
.meas tran node_min_v param='min(min(top_p_min_v, top_n_min_v), min(lsb_p_min_v, lsb_n_min_v))'
.meas tran node_headroom_v param='vdd-max(max(top_p_max_v, top_n_max_v), max(lsb_p_max_v, lsb_n_max_v))'
