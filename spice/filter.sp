.subckt filter VCTRL VSS

* r1 5.75 kohm as two 2.875 kohm units, the unit that the bias block repeats for the pump current
xr1a VCTRL nr VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ 2.875 kohm unit
xr1b nr nc VSS sky130_fd_pr__res_high_po w=1.41 l=11.26 $ 2.875 kohm unit

* c1 29 pf from sixteen 1.81 pf plates
xc1a nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1b nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1c nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1d nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1e nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1f nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1g nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1h nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1i nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1j nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1k nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1l nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1m nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1n nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1o nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf
xc1p nc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.9 $ 1.81 pf

* c2 is the drawn share of the 1.16 pf on VCTRL. The oscillator bench reads 0.60 pf of varactor at the
* tt lock points, and the pump bench 0.40 pf of pump, buffer input and wire, so 0.14 pf is drawn.
* The plate is square, c = 2 ff/um2 * (side + 0.15 um)^2.
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22 $ 0.14 pf
.ends filter
