* ancrel_ref: unit-current generator and feedback DAC
.subckt ancrel_ref vddh vss vref out fb s3 s2 s1 s0 ibea ibtrm ibbod
* one cell, so that Rfix sits in the array of the twelve Rset units
Xugen vddh vss vref idac ibc ibea ibtrm ibbod ancrel_ugen
Xdac vddh vss out fb idac ibc s3 s2 s1 s0 ancrel_fbdac
.ends ancrel_ref
