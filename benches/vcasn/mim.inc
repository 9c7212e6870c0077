* 200 fF of MIM on vcasn at the bank's top level, reached by its flat name
* (2 fF/um2 over w + 0.15 um by l + 0.15 um)
xmim_vcasn xbank.vcasn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
