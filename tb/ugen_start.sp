ANCREL ugen_start: generator start-up

.param tramp=10u
.param t1={1u + tramp}
.param tdip={t1 + 80u}
.param tdipend={tdip + 7u}
.param tstop={tdipend + 120u}

Vdd vdd_src 0 pwl(0 0 1u 0 {t1} {vdd} {tdip} {vdd} {tdip + 1u} 1.5 {tdip + 6u} 1.5 {tdipend} {vdd} {tstop} {vdd})
Rdd vdd_src vddh 1
Vr vref_src 0 1.2
Rr vref_src vref 1k
Cr vref 0 10p

Xdut vddh 0 vref idac ibea ibtrm ibbod ancrel_ugen

* loads: fbdac reference (4 units w=4u l=40u), ea, trim and bod bias diodes
Vmdac idac ndac 0
XLD1 ndac ndac 0 0 sg13_hv_nmos w=4u l=40u ng=1
XLD2 ndac ndac 0 0 sg13_hv_nmos w=4u l=40u ng=1
XLD3 ndac ndac 0 0 sg13_hv_nmos w=4u l=40u ng=1
XLD4 ndac ndac 0 0 sg13_hv_nmos w=4u l=40u ng=1
XLE ibea ibea 0 0 sg13_hv_nmos w=10u l=2u ng=1
XLT ibtrm ibtrm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XLB ibbod ibbod 0 0 sg13_hv_nmos w=2u l=2u ng=1

* bench copy of Rset at v(vs), for Iu
Erep rep 0 xdut.vs 0 1
Vmrep rep rp0 0
XQ1 rp0 rp1 0 rhigh w=4.24u l=305.8u
XQ2 rp1 rp2 0 rhigh w=4.24u l=305.8u
XQ3 rp2 rp3 0 rhigh w=4.24u l=305.8u
XQ4 rp3 rp4 0 rhigh w=4.24u l=305.8u
XQ5 rp4 rp5 0 rhigh w=4.24u l=305.8u
XQ6 rp5 rp6 0 rhigh w=4.24u l=305.8u
XQ7 rp6 rp7 0 rhigh w=4.24u l=305.8u
XQ8 rp7 rp8 0 rhigh w=4.24u l=305.8u
XQ9 rp8 rp9 0 rhigh w=4.24u l=305.8u
XQ10 rp9 rp10 0 rhigh w=4.24u l=305.8u
XQ11 rp10 rp11 0 rhigh w=4.24u l=305.8u
XQ12 rp11 0 0 rhigh w=4.24u l=305.8u

* coarse steps where nothing moves: the maximum step follows the ramp (tramp / 200, at most 1 us)
.tran 0.1u {tstop} 0 {min(tramp / 200, 1u)}
.save vmrep#branch vmdac#branch vddh

.meas tran iu_fin avg i(vmrep) from={tstop - 10u} to={tstop}
.meas tran idac_fin avg i(vmdac) from={tstop - 10u} to={tstop}
.meas tran iu_ramp find i(vmrep) at={t1 + 20u}
.meas tran idac_ramp find i(vmdac) at={t1 + 20u}
.meas tran iu_dip find i(vmrep) at={tdipend + 20u}
.meas tran idac_dip find i(vmdac) at={tdipend + 20u}
.meas tran iu_ua param='iu_fin * 1e6'
.meas tran settle_err_pct param='max(abs(iu_ramp - iu_fin) / iu_fin, abs(idac_ramp - idac_fin) / idac_fin) * 100'
.meas tran dip_err_pct param='max(abs(iu_dip - iu_fin) / iu_fin, abs(idac_dip - idac_fin) / idac_fin) * 100'
.end
