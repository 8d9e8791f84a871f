Hilweigh MIM unit capacitance and mismatch
* =============================================================================
* mim_unit.sp -- capacitance of one MIM unit and of unit groups
* =============================================================================

* -----------------------------------------------------------------------------
* Drives, 1 V AC through 50 ohm, one a fixture
* -----------------------------------------------------------------------------

* Each fixture's current is read in a 0 V source in series with its plates, so
* the capacitance comes from the admittance at the plates, whatever the drive.
Vunit       drive_unit     0              dc 0 ac 1
Runit       drive_unit     feed_unit      50
Vsenseunit  feed_unit      top_unit       0
Vgroup4     drive_group4   0              dc 0 ac 1
Rgroup4     drive_group4   feed_group4    50
Vsenseg4    feed_group4    top_group4     0
Vgroup44    drive_group44  0              dc 0 ac 1
Rgroup44    drive_group44  feed_group44   50
Vsenseg44   feed_group44   top_group44    0

* -----------------------------------------------------------------------------
* One unit, 2 um by 2 um
* -----------------------------------------------------------------------------

Xunit      top_unit    0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* -----------------------------------------------------------------------------
* Groups of 4 and 44 units, each unit its own instance
* -----------------------------------------------------------------------------

Xfour1     top_group4  0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xfour2     top_group4  0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xfour3     top_group4  0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xfour4     top_group4  0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2

Xmsb1      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb2      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb3      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb4      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb5      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb6      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb7      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb8      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb9      top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb10     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb11     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb12     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb13     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb14     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb15     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb16     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb17     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb18     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb19     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb20     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb21     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb22     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb23     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb24     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb25     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb26     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb27     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb28     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb29     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb30     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb31     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb32     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb33     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb34     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb35     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb36     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb37     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb38     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb39     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb40     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb41     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb42     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb43     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmsb44     top_group44 0          sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ac lin 1 1meg 1meg

.control
run
let omega = 2 * pi * 1e6
let unit = imag(i(vsenseunit) / v(top_unit)) / omega * 1e15
let group4 = imag(i(vsenseg4) / v(top_group4)) / omega * 1e15
let group44 = imag(i(vsenseg44) / v(top_group44)) / omega * 1e15
let per_unit44 = group44 / 44
echo capacitance_ff = $&unit
echo group4_capacitance_ff = $&group4
echo group44_capacitance_ff = $&group44
echo group44_per_unit_ff = $&per_unit44
.endc

.end
