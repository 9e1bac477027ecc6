* ---------------------------------------------------------------------------
* crila_ota.sp   Wire loads and MIM bottom plates of the OTA
* ---------------------------------------------------------------------------
* Instanced beside the schematic only, on its nets by their flattened names.
* An extracted layout brings its own.

.subckt crila_ota_loads vss outp outn senp senn bias_en_b preset nbias vbp2
+ vbn2 vbpc bpc1 bpc2 vbnc bnc1 tail foldp foldn stagep stagen sinkp sinkn zp1
+ zn1 zp2 zn2 zp3 zn3 zp4 zn4 zp5 zn5 zp6 zn6 zp7 zn7 zp zn rsp1 rsn1 vcms
+ tailcm cma cmb
+ tailsw dcm pcm vctrl rcm1 vccm

* wires
cw_bias_en_b bias_en_b vss 10f
cw_preset    preset    vss 10f
cw_nbias     nbias     vss 20f
cw_vbp2      vbp2      vss 20f
cw_vbn2      vbn2      vss 10f
cw_vbpc      vbpc      vss 10f
cw_bpc1      bpc1      vss 5f
cw_bpc2      bpc2      vss 5f
cw_vbnc      vbnc      vss 10f
cw_bnc1      bnc1      vss 5f
cw_tail      tail      vss 10f
cw_foldp     foldp     vss 10f
cw_foldn     foldn     vss 10f
cw_stagep    stagep    vss 10f
cw_stagen    stagen    vss 10f
cw_sinkp     sinkp     vss 5f
cw_sinkn     sinkn     vss 5f
cw_zp1       zp1       vss 5f
cw_zn1       zn1       vss 5f
cw_zp2       zp2       vss 5f
cw_zn2       zn2       vss 5f
cw_zp3       zp3       vss 5f
cw_zn3       zn3       vss 5f
cw_zp4       zp4       vss 5f
cw_zn4       zn4       vss 5f
cw_zp5       zp5       vss 5f
cw_zn5       zn5       vss 5f
cw_zp6       zp6       vss 5f
cw_zn6       zn6       vss 5f
cw_zp7       zp7       vss 5f
cw_zn7       zn7       vss 5f
cw_zp        zp        vss 5f
cw_zn        zn        vss 5f
cw_rsp1      rsp1      vss 5f
cw_rsn1      rsn1      vss 5f
cw_vcms      vcms      vss 10f
cw_tailcm    tailcm    vss 5f
cw_cma       cma       vss 5f
cw_cmb       cmb       vss 5f
cw_tailsw    tailsw    vss 5f
cw_dcm       dcm       vss 5f
cw_pcm       pcm       vss 5f
cw_vctrl     vctrl     vss 10f
cw_rcm1      rcm1      vss 5f
cw_vccm      vccm      vss 5f

* MIM bottom plates
* Metal3 to substrate from Magic's sky130A extraction, 12.37 aF/um2 of area
* and 40.99 aF/um of perimeter.
cb_outp      outp      vss 55.5f   $ 4 x (27.5 x 27.5 x 12.37 aF + 110 x 40.99 aF)
cb_outn      outn      vss 55.5f
cb_senp      senp      vss 26.9f   $ 2 x (27 x 27 x 12.37 aF + 108 x 40.99 aF)
cb_senn      senn      vss 26.9f
cb_vccm      vccm      vss 144.5f  $ 9 x (30 x 30 x 12.37 aF + 120 x 40.99 aF)
.ends crila_ota_loads
