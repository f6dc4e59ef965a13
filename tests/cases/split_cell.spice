* split_cell.spice    Cell text for the mismatch split tests
.subckt split_cell a b vdd vss
* rppd in a comment is no device
xm_one   a    b    vss  vss  sg13_lv_nmos w=1u l=1u ng=2
xm_two   a    b    vdd  vdd  sg13_lv_pmos w=2u
+ l=1u ng=1
xr_one   a    b    vss       rppd         w=0.5u l=10u b=0 ; 5 kohm
xc_one   a    vss            cap_cmim     w=10u l=10u mm_ok=1
xmux     a    b    vdd  vss  split_mux
.ends split_cell
