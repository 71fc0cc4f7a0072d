* ANCREL bench fragment: the core's bias from bench copies of Iu
* Iu: 1.2 V across 12 series rhigh units (the Rset of the macro), sensed by Vset
Vsetsrc rs0 0 1.2
Vset rs0 rs1 0
XRs1 rs1 rs2 0 rhigh w=4.24u l=305.8u
XRs2 rs2 rs3 0 rhigh w=4.24u l=305.8u
XRs3 rs3 rs4 0 rhigh w=4.24u l=305.8u
XRs4 rs4 rs5 0 rhigh w=4.24u l=305.8u
XRs5 rs5 rs6 0 rhigh w=4.24u l=305.8u
XRs6 rs6 rs7 0 rhigh w=4.24u l=305.8u
XRs7 rs7 rs8 0 rhigh w=4.24u l=305.8u
XRs8 rs8 rs9 0 rhigh w=4.24u l=305.8u
XRs9 rs9 rs10 0 rhigh w=4.24u l=305.8u
XRs10 rs10 rs11 0 rhigh w=4.24u l=305.8u
XRs11 rs11 rs12 0 rhigh w=4.24u l=305.8u
XRs12 rs12 0 0 rhigh w=4.24u l=305.8u
* mirror 12 Iu into ibea and 4 Iu into ibtrm, as the generator does
Fea pbe 0 Vset 12
XMbe1 pbe pbe vddh vddh sg13_hv_pmos w=20u l=2u ng=2
XMbe2 ibea pbe vddh vddh sg13_hv_pmos w=20u l=2u ng=2
Ftr pbt 0 Vset 4
XMbt1 pbt pbt vddh vddh sg13_hv_pmos w=8u l=2u ng=1
XMbt2 ibtrm pbt vddh vddh sg13_hv_pmos w=8u l=2u ng=1
