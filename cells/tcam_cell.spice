* ==========================================================================
* tcam_cell.spice   16T NOR-type ternary CAM cell
* ==========================================================================
.subckt tcam_cell ml sl slb blx blxb bly blyb wl vdd vss

* X storage, X = D and C
XPX0 x xb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum pull-up, so the 0.2u access device wins a write
XPX1 xb x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum pull-up
XNX0 x xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ cell ratio 1.5 against the access device
XNX1 xb x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ cell ratio 1.5
XNX2 blx wl x vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u     $ access, write only
XNX3 blxb wl xb vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u   $ access, write only

* Y storage, Y = not D and C
XPY0 y yb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum pull-up
XPY1 yb y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum pull-up
XNY0 y yb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ cell ratio 1.5
XNY1 yb y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ cell ratio 1.5
XNY2 bly wl y vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u     $ access, write only
XNY3 blyb wl yb vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u   $ access, write only

* compare stacks, search line on the ML side
XNC0 ml sl cy vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.095p ad=0.17p ps=0.38u pd=1.68u      $ stack of two at 0.5u keeps R_stack within 9 kohm at sf_hot; SL side on ML so an idle column adds one drain only
XNC1 cy y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.095p ps=1.68u pd=0.38u      $ lower device of the SL and Y stack
XNC2 ml slb cx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.095p ad=0.17p ps=0.38u pd=1.68u     $ SLB and X stack, as above
XNC3 cx x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.095p ps=1.68u pd=0.38u      $ lower device of the SLB and X stack

.ends tcam_cell
