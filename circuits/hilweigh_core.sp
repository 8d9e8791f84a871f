* =============================================================================
* hilweigh_core.sp -- analog core: sampler, DAC, comparator and clocking
* =============================================================================
* The level above the leaves. Benches include it and it is never listed as a
* cell, so that a drawn leaf keeps its layout. Capacitors named cw* are
* estimated wire loads.

.subckt hilweigh_core vinp vinn vrefp vcm vrefn clk clk_seq track_seq enable_seq
+ dp11_seq dp10_seq dp9_seq dp8_seq dp7_seq dp6_seq dp5_seq dp4_seq dp3_seq dp2_seq dp1_seq
+ dn11_seq dn10_seq dn9_seq dn8_seq dn7_seq dn6_seq dn5_seq dn4_seq dn3_seq dn2_seq dn1_seq
+ data_seq valid_seq vdda vssa vddd vssd

* -----------------------------------------------------------------------------
* Clock input buffer and comparator clock gate (analog supply)
* -----------------------------------------------------------------------------

Xclkin   clk      vssa vssa vdda vdda clk_seq  sky130_fd_sc_hd__clkbuf_2
Xgate    clk_seq  enable vssa vssa vdda vdda clk_cmp sky130_fd_sc_hd__and2_1
cwclk    clk_seq  vssa 12f                        $ estimate: 150 um to gate and sequencer
cwcmp    clk_cmp  vssa 4f                         $ estimate: 40 um to comparator

* -----------------------------------------------------------------------------
* Sequencer output buffers (logic supply)
* -----------------------------------------------------------------------------

Xbtrack  track_seq  vssd vssd vddd vddd track  sky130_fd_sc_hd__buf_2
Xbreset  track_seq  vssd vssd vddd vddd reset  sky130_fd_sc_hd__buf_2
Xbenable enable_seq vssd vssd vddd vddd enable sky130_fd_sc_hd__buf_1
Xbdp11  dp11_seq   vssd vssd vddd vddd dp11   sky130_fd_sc_hd__buf_1
Xbdp10  dp10_seq   vssd vssd vddd vddd dp10   sky130_fd_sc_hd__buf_1
Xbdp9   dp9_seq   vssd vssd vddd vddd dp9    sky130_fd_sc_hd__buf_1
Xbdp8   dp8_seq   vssd vssd vddd vddd dp8    sky130_fd_sc_hd__buf_1
Xbdp7   dp7_seq   vssd vssd vddd vddd dp7    sky130_fd_sc_hd__buf_1
Xbdp6   dp6_seq   vssd vssd vddd vddd dp6    sky130_fd_sc_hd__buf_1
Xbdp5   dp5_seq   vssd vssd vddd vddd dp5    sky130_fd_sc_hd__buf_1
Xbdp4   dp4_seq   vssd vssd vddd vddd dp4    sky130_fd_sc_hd__buf_1
Xbdp3   dp3_seq   vssd vssd vddd vddd dp3    sky130_fd_sc_hd__buf_1
Xbdp2   dp2_seq   vssd vssd vddd vddd dp2    sky130_fd_sc_hd__buf_1
Xbdp1   dp1_seq   vssd vssd vddd vddd dp1    sky130_fd_sc_hd__buf_1
Xbdn11  dn11_seq   vssd vssd vddd vddd dn11   sky130_fd_sc_hd__buf_1
Xbdn10  dn10_seq   vssd vssd vddd vddd dn10   sky130_fd_sc_hd__buf_1
Xbdn9   dn9_seq   vssd vssd vddd vddd dn9    sky130_fd_sc_hd__buf_1
Xbdn8   dn8_seq   vssd vssd vddd vddd dn8    sky130_fd_sc_hd__buf_1
Xbdn7   dn7_seq   vssd vssd vddd vddd dn7    sky130_fd_sc_hd__buf_1
Xbdn6   dn6_seq   vssd vssd vddd vddd dn6    sky130_fd_sc_hd__buf_1
Xbdn5   dn5_seq   vssd vssd vddd vddd dn5    sky130_fd_sc_hd__buf_1
Xbdn4   dn4_seq   vssd vssd vddd vddd dn4    sky130_fd_sc_hd__buf_1
Xbdn3   dn3_seq   vssd vssd vddd vddd dn3    sky130_fd_sc_hd__buf_1
Xbdn2   dn2_seq   vssd vssd vddd vddd dn2    sky130_fd_sc_hd__buf_1
Xbdn1   dn1_seq   vssd vssd vddd vddd dn1    sky130_fd_sc_hd__buf_1
cwtrack  track  vssa 8f                           $ estimate: 80 um to both sampler sides
cwreset  reset  vssa 8f                           $ estimate: 80 um to both LSB resets
cwenable enable vssa 2f                           $ estimate: 20 um to the clock gate

* -----------------------------------------------------------------------------
* Leaves
* -----------------------------------------------------------------------------

Xsampler   vinp vinn topp topn track vdda vssa hilweigh_sampler
Xdriver    dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+          dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+          up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+          down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1
+          down_n11 down_n10 down_n9 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1
+          up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+          middle_n11 middle_n10 middle_n9 middle_n8 middle_n7 middle_n6 middle_n5 middle_n4 middle_n3 middle_n2 middle_n1
+          vdda vssa hilweigh_cdac_driver
Xcdac      topp topn
+          up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+          down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1
+          down_n11 down_n10 down_n9 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1
+          up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+          middle_n11 middle_n10 middle_n9 middle_n8 middle_n7 middle_n6 middle_n5 middle_n4 middle_n3 middle_n2 middle_n1
+          reset vrefp vcm vrefn vdda vssa hilweigh_cdac
Xcomparator topp topn clk_cmp outp outn q qb valid vdda vssa hilweigh_comparator
cwtopp   topp   vssa 5f                           $ estimate: 50 um sampler to comparator
cwtopn   topn   vssa 5f                           $ estimate: 50 um sampler to comparator

Xwires
+ up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+ down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1
+ down_n11 down_n10 down_n9 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1
+ up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ middle_n11 middle_n10 middle_n9 middle_n8 middle_n7 middle_n6 middle_n5 middle_n4 middle_n3 middle_n2 middle_n1
+ vssa hilweigh_driver_wires

* -----------------------------------------------------------------------------
* Comparator outputs into the sequencer (logic supply)
* -----------------------------------------------------------------------------

Xbdata   outp   vssd vssd vddd vddd data_seq  sky130_fd_sc_hd__buf_2
Xbdatan  outn   vssd vssd vddd vddd outn_buffered sky130_fd_sc_hd__buf_2
Xbvalid  valid  vssd vssd vddd vddd valid_seq sky130_fd_sc_hd__clkbuf_4
cwdata   data_seq   vssd 40f                      $ estimate: 24 register D pins and 150 um
cwdatan  outn_buffered vssd 40f                      $ estimate: matches the data side
cwvalid  valid_seq  vssd 60f                      $ estimate: 26 register clock pins and 200 um

.ends hilweigh_core

* -----------------------------------------------------------------------------
* Driver row to the DAC's gate pins
* -----------------------------------------------------------------------------
* The extraction holds the DAC's side of these nets, so only the run between
* the two cells is estimated. The settling benches place the same wires.

.subckt hilweigh_driver_wires
+ up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+ down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1
+ down_n11 down_n10 down_n9 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1
+ up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ middle_n11 middle_n10 middle_n9 middle_n8 middle_n7 middle_n6 middle_n5 middle_n4 middle_n3 middle_n2 middle_n1
+ vssa
cwup_n11       up_n11       vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n10       up_n10       vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n9        up_n9        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n8        up_n8        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n7        up_n7        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n6        up_n6        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n5        up_n5        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n4        up_n4        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n3        up_n3        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n2        up_n2        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup_n1        up_n1        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown11       down11       vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown10       down10       vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown9        down9        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown8        down8        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown7        down7        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown6        down6        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown5        down5        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown4        down4        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown3        down3        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown2        down2        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown1        down1        vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n11     down_n11     vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n10     down_n10     vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n9      down_n9      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n8      down_n8      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n7      down_n7      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n6      down_n6      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n5      down_n5      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n4      down_n4      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n3      down_n3      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n2      down_n2      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwdown_n1      down_n1      vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup11         up11         vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup10         up10         vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup9          up9          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup8          up8          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup7          up7          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup6          up6          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup5          up5          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup4          up4          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup3          up3          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup2          up2          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwup1          up1          vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n11   middle_n11   vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n10   middle_n10   vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n9    middle_n9    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n8    middle_n8    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n7    middle_n7    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n6    middle_n6    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n5    middle_n5    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n4    middle_n4    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n3    middle_n3    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n2    middle_n2    vssa 3f                 $ estimate: 30 um driver row to DAC pin
cwmiddle_n1    middle_n1    vssa 3f                 $ estimate: 30 um driver row to DAC pin
.ends hilweigh_driver_wires

