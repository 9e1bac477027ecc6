* ---------------------------------------------------------------------------
* crila_ota.sp   Wire loads of the OTA's schematic
* ---------------------------------------------------------------------------
* Instanced beside the schematic only, on its nets by their flattened names.
* An extracted layout brings its own.

.subckt crila_ota_loads vss bias_en_b preset nbias vbp2 vbn2 vbpc bpc1 bpc2
+ vbnc bnc1 tail foldp foldn stagep stagen sinkp sinkn zp1 zn1 zp2 zn2 zp3 zn3
+ zp zn rsp1 rsn1 vcms tailcm cma cmb tailsw dcm pcm vctrl rcm1 vccm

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
.ends crila_ota_loads
