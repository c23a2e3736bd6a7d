* Newton starts near the integrators' operating point: from the default start the npn13G2
* self-heating of the op-amp input pairs runs away and gmin and source stepping fail
.option itl1=1000
.nodeset v(xdig.xint.xa.ip)=1.35 v(xdig.xint.xa.in)=1.35 v(xdig.xint.xa.xop.ep)=0.6 v(xdig.xint.xa.xop.en)=0.6 v(xdig.xint.xa.xop.cp)=1.2 v(xdig.xint.xa.xop.cn)=1.2
.nodeset v(xdig.xint.xa.xop.d1p)=1.55 v(xdig.xint.xa.xop.d1n)=1.55 v(xdig.xint.xa.xop.cm1)=1.55 v(xdig.xint.xa.xop.cm2)=1.35 v(xdig.xint.xa.xop.cmx)=1.3 v(xdig.xint.xa.xop.cmy)=1.3 v(xdig.xint.xa.xop.tcm)=0.35
.nodeset v(xdig.xint.xb.ip)=1.35 v(xdig.xint.xb.in)=1.35 v(xdig.xint.xb.xop.ep)=0.6 v(xdig.xint.xb.xop.en)=0.6 v(xdig.xint.xb.xop.cp)=1.2 v(xdig.xint.xb.xop.cn)=1.2
.nodeset v(xdig.xint.xb.xop.d1p)=1.55 v(xdig.xint.xb.xop.d1n)=1.55 v(xdig.xint.xb.xop.cm1)=1.55 v(xdig.xint.xb.xop.cm2)=1.35 v(xdig.xint.xb.xop.cmx)=1.3 v(xdig.xint.xb.xop.cmy)=1.3 v(xdig.xint.xb.xop.tcm)=0.35
.nodeset v(xdig.out_a_p)=1.35 v(xdig.out_a_n)=1.35 v(xdig.out_b_p)=1.35 v(xdig.out_b_n)=1.35 v(xdig.xint.cmc_a)=1.0 v(xdig.xint.cmc_b)=1.0
* and the references start at their own operating point, read from a run of the buffer alone at tt
.nodeset v(xdig.cmc_ref)=0.809 v(xdig.ibias_a)=1.05 v(xdig.ibias_b)=1.05 v(xdig.vcas)=2.252 v(xdig.vocm)=1.351
.nodeset v(xdig.vrefn)=0.2615 v(xdig.vrefp)=0.8044 v(xdig.xref.base_n)=1.102 v(xdig.xref.base_p)=1.649 v(xdig.xref.casn)=1.276 v(xdig.xref.cmd)=0.8006
.nodeset v(xdig.xref.coln)=1.078 v(xdig.xref.colp)=1.984 v(xdig.xref.d1)=0.7797 v(xdig.xref.d2)=0.7551 v(xdig.xref.d3)=0.7304 v(xdig.xref.d4)=0.7057
.nodeset v(xdig.xref.d5)=0.681 v(xdig.xref.d6)=0.6563 v(xdig.xref.d7)=0.6317 v(xdig.xref.d9)=0.5823 v(xdig.xref.d10)=0.5576 v(xdig.xref.d12)=0.5083
.nodeset v(xdig.xref.d13)=0.4836 v(xdig.xref.d15)=0.4343 v(xdig.xref.d16)=0.4096 v(xdig.xref.d17)=0.3849 v(xdig.xref.d18)=0.3602 v(xdig.xref.d19)=0.3355
.nodeset v(xdig.xref.d20)=0.3109 v(xdig.xref.d21)=0.2862 v(xdig.xref.ecore)=0.4301 v(xdig.xref.fold_n)=0.3781 v(xdig.xref.fold_p)=0.3834 v(xdig.xref.nbias)=0.9173
.nodeset v(xdig.xref.nlow)=0.7203 v(xdig.xref.pbias)=1.333 v(xdig.xref.rdiode)=1.489 v(xdig.xref.ref_cm)=0.5255 v(xdig.xref.ref_hi)=0.6006 v(xdig.xref.ref_lo)=0.4504
.nodeset v(xdig.xref.rgate)=1.723 v(xdig.xref.rtail)=0.3775 v(xdig.xref.rz)=1.723 v(xdig.xref.s1)=0.07507 v(xdig.xref.s2)=0.1501 v(xdig.xref.s3)=0.2252
.nodeset v(xdig.xref.s4)=0.3003 v(xdig.xref.s5)=0.3754 v(xdig.xref.s9)=0.6756 v(xdig.xref.s10)=0.7507 v(xdig.xref.s11)=0.8258 v(xdig.xref.s12)=0.9009
.nodeset v(xdig.xref.s13)=0.9759 v(xdig.xref.s14)=1.051 v(xdig.xref.s15)=1.126 v(xdig.xref.s19)=1.426 v(xdig.xref.s20)=1.501 v(xdig.xref.s21)=1.577
.nodeset v(xdig.xref.s22)=1.652 v(xdig.xref.s23)=1.727 v(xdig.xref.s24)=1.802 v(xdig.xref.s25)=1.877 v(xdig.xref.s26)=1.952 v(xdig.xref.s27)=2.027
.nodeset v(xdig.xref.s28)=2.102 v(xdig.xref.s29)=2.177 v(xdig.xref.sense_cm)=0.533 v(xdig.xref.sense_n)=0.4589 v(xdig.xref.sense_p)=0.607 v(xdig.xref.tail_c)=1.663
.nodeset v(xdig.xref.tail_f)=1.808 v(xdig.xref.tail_r)=1.803 v(xdig.xref.vfb)=1.201   
.nodeset v(xdig.base_p)=1.36 v(xdig.base_n)=1.36 v(xdig.xef.emit_p)=0.5 v(xdig.xef.emit_n)=0.5 v(xdig.xef.col_p)=1.28 v(xdig.xef.col_n)=1.28
.nodeset v(xdig.top_p)=0.5 v(xdig.top_n)=0.5 v(xdig.ibias_ef)=0.9 
.nodeset v(xdig.xcmp.mirror)=0.964 v(xdig.xcmp.source)=1.083 v(xdig.xcmp.pre_n)=0.333 v(xdig.xcmp.pre_p)=0.333 v(xdig.xcmp.tail)=0.46 v(xdig.xcmp.foot)=1.03
.nodeset v(xdig.xcmp.reset)=1.2 v(xdig.xcmp.latch_p)=1.2 v(xdig.xcmp.latch_n)=1.2 v(xdig.comp)=0 v(xdig.comp_b)=1.2 v(xdig.ibias_cmp)=1.08
