netlist case: the reference alone
xdut vddh 0 vref out fb s3 s2 s1 s0 ibea ibtrm ibbod ancrel_ref
xle ibea ibea 0 0 sg13_hv_nmos w=10u l=2u ng=1
xq1 fb 0 0 rhigh w=4.24u l=305.8u
.end
