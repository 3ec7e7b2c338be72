* degeneration and load resistors
.include drive.spice

* R_DEG, ten units across 1 V at the Y follower's source level
vdega dega 0 {v_xgmy_sp+0.5}
vdegb degb 0 {v_xgmy_sp-0.5}
xd1 dega d1 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd2 d1 d2 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd3 d2 d3 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd4 d3 d4 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd5 d4 d5 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd6 d5 d6 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd7 d6 d7 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd8 d7 d8 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd9 d8 d9 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xd10 d9 degb 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1

* R_L, six units from the output common mode to ground
vload load 0 {v_outp}
xl1 load l1 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xl2 l1 l2 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xl3 l2 l3 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xl4 l3 l4 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xl5 l4 l5 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xl6 l5 0 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1

.control
set num_threads=1
op
let r_deg = 1/i(vdegb)
let r_l = -v(load)/i(vload)
echo "resistors = $&r_deg $&r_l"
.endc
.end
