.subckt phy_pad pad vdd vss

* TERMINATION
* res_generic_po has no head model, so the heads go in r: 12 poly contacts and 11 mcons at each end,
* from the kit's contact resistances. They are about 13 % of each 192 ohm segment at tt.
xterm1 pad vss sky130_fd_pr__res_generic_po w=4.09 l=13.9 r={2*(sw_rcp1/12+sw_rcl1/11)} $ 12 contacts fit in 4.09 um
xterm2 pad vss sky130_fd_pr__res_generic_po w=4.09 l=13.9 r={2*(sw_rcp1/12+sw_rcl1/11)} $ four in parallel give 48 ohm
xterm3 pad vss sky130_fd_pr__res_generic_po w=4.09 l=13.9 r={2*(sw_rcp1/12+sw_rcl1/11)} $ as xterm1
xterm4 pad vss sky130_fd_pr__res_generic_po w=4.09 l=13.9 r={2*(sw_rcp1/12+sw_rcl1/11)} $ as xterm1

* ESD
* The kit's ESD variants drop the plain diodes' sub-nanohm series resistance, which stalled the transient,
* and put 1.1 ohm ahead of the junction. They scale the area by 1.54 inside.
xesd_down vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=26 perim=28 $ first-cut size, 47 fF at 0.3 V
xesd_up pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=26 perim=28 $ first-cut size, 22 fF at 0.3 V

* PAD CAPACITANCE
xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=7.63 l=7.63 $ 120 fF, brings the pad to 250 fF at tt and 0.3 V

* IDLE DRIVER
xdrv vss vss vss vss vss vss pad vdd vss lvstl_drv

.ends phy_pad
