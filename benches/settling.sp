Hilweigh DAC settling of the largest and a mid-array step
* =============================================================================
* settling.sp -- DAC settling of the C11 and C7 steps
* =============================================================================

* estimated driver-to-DAC wires
.include $ROOT/circuits/hilweigh_core.sp

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vdda      vdda        0          {vdd}
Vddd      vddd        0          {vddd}
Vrefp     vrefp_src   0          1.5
Vcm       vcm_src     0          0.9
Vrefn     vrefn_src   0          0.3
Rrefp     vrefp_src   vrefp      10
Rcm       vcm_src     vcm        10
Rrefn     vrefn_src   vrefn      10

* -----------------------------------------------------------------------------
* Input at vcm
* -----------------------------------------------------------------------------

Vin       in_src      0          0.9
Rinp      in_src      inp        50
Rinn      in_src      inn        50

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------

* The sampler holds for 30 ns so that its boost capacitors charge, tracks vcm
* from 30 ns to 60 ns and holds from then on. rst ends at 62 ns, C11 moves up
* at 66 ns and C7 down at 106 ns.
Vtrack    track_src   0  PWL(0 0 30n 0 30.2n {vddd} 60n {vddd} 60.2n 0)
Vrst      rst_src     0  PWL(0 {vddd} 62n {vddd} 62.2n 0)
Vdp11     dp11_src    0  PWL(0 0 66n 0 66.2n {vddd})
Vdn7      dn7_src     0  PWL(0 0 106n 0 106.2n {vddd})
Vlow      low_src     0  0

Rtrack    track_src   track_in   50
Rrst      rst_src     rst_in     50
Rdp11     dp11_src    dp11_in    50
Rdn7      dn7_src     dn7_in     50
Rlow      low_src     low_in     50

Xbtrack   track_in    0 0 vddd vddd track    sky130_fd_sc_hd__buf_2
Xbrst     rst_in      0 0 vddd vddd rst      sky130_fd_sc_hd__buf_2
Xbdp11    dp11_in     0 0 vddd vddd dp11     sky130_fd_sc_hd__buf_2
Xbdn7     dn7_in      0 0 vddd vddd dn7      sky130_fd_sc_hd__buf_2
Xbdp10    low_in      0 0 vddd vddd dp10     sky130_fd_sc_hd__buf_2
Xbdp9     low_in      0 0 vddd vddd dp9      sky130_fd_sc_hd__buf_2
Xbdp8     low_in      0 0 vddd vddd dp8      sky130_fd_sc_hd__buf_2
Xbdp7     low_in      0 0 vddd vddd dp7      sky130_fd_sc_hd__buf_2
Xbdp6     low_in      0 0 vddd vddd dp6      sky130_fd_sc_hd__buf_2
Xbdp5     low_in      0 0 vddd vddd dp5      sky130_fd_sc_hd__buf_2
Xbdp4     low_in      0 0 vddd vddd dp4      sky130_fd_sc_hd__buf_2
Xbdp3     low_in      0 0 vddd vddd dp3      sky130_fd_sc_hd__buf_2
Xbdp2     low_in      0 0 vddd vddd dp2      sky130_fd_sc_hd__buf_2
Xbdp1     low_in      0 0 vddd vddd dp1      sky130_fd_sc_hd__buf_2
Xbdn11    low_in      0 0 vddd vddd dn11     sky130_fd_sc_hd__buf_2
Xbdn10    low_in      0 0 vddd vddd dn10     sky130_fd_sc_hd__buf_2
Xbdn9     low_in      0 0 vddd vddd dn9      sky130_fd_sc_hd__buf_2
Xbdn8     low_in      0 0 vddd vddd dn8      sky130_fd_sc_hd__buf_2
Xbdn6     low_in      0 0 vddd vddd dn6      sky130_fd_sc_hd__buf_2
Xbdn5     low_in      0 0 vddd vddd dn5      sky130_fd_sc_hd__buf_2
Xbdn4     low_in      0 0 vddd vddd dn4      sky130_fd_sc_hd__buf_2
Xbdn3     low_in      0 0 vddd vddd dn3      sky130_fd_sc_hd__buf_2
Xbdn2     low_in      0 0 vddd vddd dn2      sky130_fd_sc_hd__buf_2
Xbdn1     low_in      0 0 vddd vddd dn1      sky130_fd_sc_hd__buf_2
Xbclk     low_in      0 0 vddd vddd clk      sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Drivers, DAC and its sampler and comparator load
* -----------------------------------------------------------------------------

Xdriver dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+    dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+    up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+    down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1
+    down_n11 down_n10 down_n9 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1
+    up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+    middle_n11 middle_n10 middle_n9 middle_n8 middle_n7 middle_n6 middle_n5 middle_n4 middle_n3 middle_n2 middle_n1
+    vdda 0 hilweigh_cdac_driver

Xdac topp topn
+    up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+    down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1
+    down_n11 down_n10 down_n9 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1
+    up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+    middle_n11 middle_n10 middle_n9 middle_n8 middle_n7 middle_n6 middle_n5 middle_n4 middle_n3 middle_n2 middle_n1
+    rst vrefp vcm vrefn vdda 0 hilweigh_cdac

Xwires
+    up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+    down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1
+    down_n11 down_n10 down_n9 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1
+    up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+    middle_n11 middle_n10 middle_n9 middle_n8 middle_n7 middle_n6 middle_n5 middle_n4 middle_n3 middle_n2 middle_n1
+    0 hilweigh_driver_wires

* Sampler in hold and comparator in reset (clk held low), as in the core
Xsampler inp inn topp topn track vdda 0 hilweigh_sampler
Xcmp topp topn clk outp outn q qb valid vdda 0 hilweigh_comparator
Cwtopp   topp   0  5f                             $ estimate: 50 um sampler to comparator
Cwtopn   topn   0  5f                             $ estimate: 50 um sampler to comparator
Cwtrack  track  0  8f                             $ estimate: 80 um to both sampler sides
Cwrst    rst    0  8f                             $ estimate: 80 um to both LSB resets

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.tran 10p 140n 0 20p

.control
save v(topp) v(topn) v(dp11) v(dn7)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata settling.dat v(topp) v(topn) v(dp11) v(dn7)
.endc

.end
