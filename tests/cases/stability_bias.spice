* common-mode replica of a bias cell, for the loop-cutting script
.subckt bias iref bias_pd restart_n vbp vbpc vbnc vbn vcmref vocm vsum vdd vss
XMcm_pc vcmref vbpc cm_src vdd sg13_lv_pmos w=90u l=0.5u ng=9 m=1
XMcm_nc vcmref cm_gb cm_fold vss sg13_lv_nmos w=80u l=0.3u ng=8 m=1
XMcm_diode cm_fold vcmref vss vss sg13_lv_nmos w=15u l=1.25u ng=1 m=1
XMcm_ao cm_gb cm_fold cm_at vdd sg13_lv_pmos w=20u l=1u ng=1 m=1
XMcm_mo cm_gb cm_ad vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMclamp_cm vcmref bias_pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMshare_cm vcmref on_late store_cm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCcm_gb cm_gb vss cap_cmim w=7e-6 l=7e-6 mm_ok=1 m=1
XCwire_cm vcmref vss cparasitic C=30f
.ends
