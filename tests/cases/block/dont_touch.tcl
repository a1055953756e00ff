# Generated.
set_dont_touch [get_cells {u_inv1_0 u_inv1_1 u_buf2_0 u_buf2_1 u_inv1_2 u_inv1_3 u_buf2_2 u_buf2_3 u_inv1_4 u_inv1_5}]
