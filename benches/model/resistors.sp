* degeneration and load resistors

* R_DEG, ten units across 1 V at the follower source level
vdega dega 0 3.16
vdegb degb 0 2.16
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
vload load 0 1.44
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
let r_l = -1.44/i(vload)
echo "resistors = $&r_deg $&r_l"
.endc
.end
