* 12T bitcell
.subckt bitcell WBL WBLB WWL WCS RBL RBLB RWL VGND Q QB VDD VSS mismatch=1

* latch
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u mm_ok={mismatch} $ gm/ID tables: lowest off current of any W at L=0.13, 0.15 nA at ff_hot
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u mm_ok={mismatch} $ lobe-offset sigma 8 mV over 50 samples at fs_hot
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=2u mm_ok={mismatch} $ gm/ID tables: weakest pull-up at sf_cold (86 nA), 15 pA off at ff_hot
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=2u mm_ok={mismatch} $ long PMOS is still strong enough for a balanced trip at fs_hot

* write stacks
XMW1 WBL WWL wq VSS sg13_lv_nmos w=0.3u l=0.25u mm_ok={mismatch} $ gm/ID tables: on/off 28 (sf_cold 0.33 V over ff_hot off), W=0.15 is leakier
XMW2 wq WCS Q VSS sg13_lv_nmos w=0.4u l=0.18u mm_ok={mismatch} $ shorter than XMW1: stack leaks 0.24 nA at ff_hot (0.39 nA with both at L=0.25), margin 97 mV at sf_cold
XMW3 WBLB WWL wqb VSS sg13_lv_nmos w=0.3u l=0.25u mm_ok={mismatch} $ as XMW1
XMW4 wqb WCS QB VSS sg13_lv_nmos w=0.4u l=0.18u mm_ok={mismatch} $ as XMW2

* read stacks
XMR1 RBL RWL rq VSS sg13_lv_nmos w=0.4u l=0.18u mm_ok={mismatch} $ gm/ID tables: 1.0 uA/um at ss 0.45 V, L=0.18 for current, W=0.15 is leakier per um
XMR2 rq QB VGND VSS sg13_lv_nmos w=0.4u l=0.18u mm_ok={mismatch} $ stack of two draws 48 nA at ss_cold, off RWL leaks 0.56 nA at ff_hot
XMR3 RBLB RWL rqb VSS sg13_lv_nmos w=0.4u l=0.18u mm_ok={mismatch} $ as XMR1
XMR4 rqb Q VGND VSS sg13_lv_nmos w=0.4u l=0.18u mm_ok={mismatch} $ as XMR2
.ends bitcell
