* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg

* NORMAL MODE AT THE RESET CODE
Rlo0 trim0 0 1k
Rlo1 trim1 0 1k
Rlo2 trim2 0 1k
Rlo3 trim3 0 1k
Rlo4 trim4 0 1k
Rhi5 trim5 vccd 1k
Rcal cal 0 1k
Rdec dec 0 1k
Rhalf half 0 1k

* GAIN CODE
* Each deck drives gain_src0 to gain_src2 and PGA_REF.
Rgain0 gain_src0 gain0 1k
Rgain1 gain_src1 gain1 1k
Rgain2 gain_src2 gain2 1k
