* sc_drv: retiming flops, K latches, the OUTL latch, the group lines, RST and the OUT pulse

* --- cells (private to sc_drv) ---
* inverters: x1 = P 0.6u / N 0.3u (P/N 2:1 for about equal rise and fall)
.subckt drv_inv1 A Y VDDA VSSA
XMp Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMn Y A VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends drv_inv1
.subckt drv_inv2 A Y VDDA VSSA
XMp Y A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMn Y A VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
.ends drv_inv2
.subckt drv_inv4 A Y VDDA VSSA
XMp Y A VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMn Y A VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u
.ends drv_inv4
* weak feedback inverter for the static latches
.subckt drv_invw A Y VDDA VSSA
XMp Y A VDDA VDDA sg13_lv_pmos w=0.3u l=0.26u
XMn Y A VSSA VSSA sg13_lv_nmos w=0.15u l=0.26u
.ends drv_invw
* transmission gate: on when EN high (ENB low)
.subckt drv_tg A B EN ENB VDDA VSSA
XMn A EN  B VSSA sg13_lv_nmos w=0.3u l=0.13u
XMp A ENB B VDDA sg13_lv_pmos w=0.6u l=0.13u
.ends drv_tg
.subckt drv_nand2 A B Y VDDA VSSA
* A is the input next to the output in the NMOS stack
XMpa Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMpb Y B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMna Y A x VSSA sg13_lv_nmos w=0.6u l=0.13u
XMnb x B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
.ends drv_nand2
.subckt drv_nor2 A B Y VDDA VSSA
* B is the input next to the output in the PMOS stack
XMpa x A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMpb Y B x VDDA sg13_lv_pmos w=1.2u l=0.13u
XMna Y A VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMnb Y B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends drv_nor2
* positive-edge master-slave flop on C (CB its complement): Q = D, QB = NOT D
.subckt drv_dff D C CB Q QB VDDA VSSA
Xi   D  di VDDA VSSA drv_inv1
Xtm  di m  CB C VDDA VSSA drv_tg
Xim  m  mb VDDA VSSA drv_inv1
Xfm  mb mf VDDA VSSA drv_invw
Xtmf mf m  C CB VDDA VSSA drv_tg
Xts  mb s  C CB VDDA VSSA drv_tg
Xis  s  sb VDDA VSSA drv_inv1
Xfs  sb sf VDDA VSSA drv_invw
Xtsf sf s  CB C VDDA VSSA drv_tg
Xq   sb Q  VDDA VSSA drv_inv2
Xqb  s  QB VDDA VSSA drv_inv2
.ends drv_dff
* the VAR flop: drv_dff with its output inverters skewed, and its master's content on MQ.
* Q falls through a strong NMOS (1.2u) so that VAR's late edges (VARB falling on VAR rising,
* VAR falling on VAR falling) come near the same delay after CLK: the trim of the VAR length,
* set with var_len's first window; it does not hold over corners (notes/drv-var-length-gain.md,
* signoff/pending var_length)
.subckt drv_dffv D C CB Q QB MQ MQB VDDA VSSA
Xi   D  di VDDA VSSA drv_inv1
Xtm  di m  CB C VDDA VSSA drv_tg
Xim  m  mb VDDA VSSA drv_inv1
Xfm  mb mf VDDA VSSA drv_invw
Xtmf mf m  C CB VDDA VSSA drv_tg
Xts  mb s  C CB VDDA VSSA drv_tg
Xis  s  sb VDDA VSSA drv_inv1
Xfs  sb sf VDDA VSSA drv_invw
Xtsf sf s  CB C VDDA VSSA drv_tg
XMqp  Q  sb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMqn  Q  sb VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u
XMqbp QB s  VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XMqbn QB s  VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
* MQ: the master's content (the D that the next rising edge passes), buffered off mb by a
* minimum inverter pair so that the slave's timing hardly sees it; MQB between them
Xmq1 mb  MQB VDDA VSSA drv_inv1
Xmq2 MQB MQ  VDDA VSSA drv_inv1
.ends drv_dffv
* K latch: transparent while G low (GB high), holds while G high; KO = D, KOB = NOT D
.subckt drv_latk D G GB KO KOB VDDA VSSA
Xi   D  di VDDA VSSA drv_inv1
Xt   di n  GB G VDDA VSSA drv_tg
Xo   n  KO VDDA VSSA drv_inv1
Xf   KO fb VDDA VSSA drv_invw
Xtf  fb n  G GB VDDA VSSA drv_tg
Xob  KO KOB VDDA VSSA drv_inv1
.ends drv_latk

* group gate for S: Y = NOT(V AND KB OR OL); same cell in every group
.subckt drv_aoi21 V KB OL Y VDDA VSSA
XMp1 x  V  VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMp2 x  KB VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMp3 Y  OL x    VDDA sg13_lv_pmos w=1.2u l=0.13u
XMn1 Y  V  z    VSSA sg13_lv_nmos w=0.6u l=0.13u
XMn2 z  KB VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XMn3 Y  OL VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
.ends drv_aoi21
* group gate for SB: Y = NOT((VB OR K) AND OLB); the dual of drv_aoi21, same sizes
.subckt drv_oai21 VB K OLB Y VDDA VSSA
XMp1 Y  VB z    VDDA sg13_lv_pmos w=1.2u l=0.13u
XMp2 z  K  VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMp3 Y  OLB VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMn1 Y  VB x    VSSA sg13_lv_nmos w=0.6u l=0.13u
XMn2 Y  K  x    VSSA sg13_lv_nmos w=0.6u l=0.13u
XMn3 x  OLB VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
.ends drv_oai21


.subckt sc_drv VDDA VSSA CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI CMP S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST PDB OUT

* --- clock gate: en = PDBI OR PDB; enl = en latched while CLK low; gclk = CLK AND enl ---
Xen1  PDBI PDB enb VDDA VSSA drv_nor2
Xen2  enb en VDDA VSSA drv_inv1
* TSPC latch, CLK only: stage 1 a = NOT en while CLK low, stage 2 enl = NOT a while CLK low;
* while CLK is high neither node can rise, so enl changes only with CLK low
XMl1p z1  en  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMl1c a   CLK z1   VDDA sg13_lv_pmos w=0.6u l=0.13u
XMl1n a   en  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMl2p z2  a   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMl2c enl CLK z2   VDDA sg13_lv_pmos w=0.6u l=0.13u
XMl2n enl a   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* enl floats while CLK is high: buffered twice so the NAND's coupling does not reach it
Xgb1  enl  enlb VDDA VSSA drv_inv1
Xgb2  enlb enlc VDDA VSSA drv_inv1
* NAND with enlc next to the output: with enlc low its inner node stays at VSSA
Xgn   enlc CLK gclkb VDDA VSSA drv_nand2
Xgi   gclkb gclk VDDA VSSA drv_inv2

* --- retiming flops ---
Xfv   VARI  gclk gclkb var0  varb0  varm varmb VDDA VSSA drv_dffv
Xfl   LASTI gclk gclkb last  lastb  VDDA VSSA drv_dff
Xfp   PDBI  gclk gclkb PDB   pd     VDDA VSSA drv_dff
* VAR and VARB with overlap: VAR = NAND(QB, NOT Q), VARB = NAND(Q, NOT QB), so each rises
* on the earlier and falls on the later of a flop output and its complement (Q lags QB by
* the slave's inverter). On VAR rising VAR rises about 40 ps before VARB falls, on VAR
* falling VARB rises about 40 ps before VAR falls (drv_tran, tt_1v20_27c): the S/SB line
* that turns a switch on moves first (make before break), so the pair's common source never
* loses its current, and the hand-over follows the late edges, VARB falling and VAR falling,
* matched by the VAR flop's Q NMOS and VAR's NMOS below. NAND x4: 7 group gates, 6 K latches.
XMnqp nq    var0  VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMnqn nq    var0  VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XMnbp nqb   varb0 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMnbn nqb   varb0 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XMvp1 var   varb0 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMvp2 var   nq    VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
* VAR's NMOS 2.45u against VARB's 2.4u: the trim of VAR falling against VARB falling
XMvn1 var   varb0 xv    VSSA sg13_lv_nmos w=2.45u l=0.13u
XMvn2 xv    nq    VSSA  VSSA sg13_lv_nmos w=2.45u l=0.13u
XMbp1 varb  var0  VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMbp2 varb  nqb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMbn1 varb  var0  xb    VSSA sg13_lv_nmos w=2.4u l=0.13u
XMbn2 xb    nqb   VSSA  VSSA sg13_lv_nmos w=2.4u l=0.13u

* --- K latches, transparent while VAR low ---
Xk5 K5 var varb k5 kb5 VDDA VSSA drv_latk
Xk4 K4 var varb k4 kb4 VDDA VSSA drv_latk
Xk3 K3 var varb k3 kb3 VDDA VSSA drv_latk
Xk2 K2 var varb k2 kb2 VDDA VSSA drv_latk
Xk1 K1 var varb k1 kb1 VDDA VSSA drv_latk
Xk0 K0 var varb k0 kb0 VDDA VSSA drv_latk

* --- OUTL: reset-dominant set/reset latch, n1 = NOT(olrb AND (CMP OR OUTL)), OUTL = NOT n1 ---
* OLR = RST OR VAR OR VARM clears OUTL from the middle of the last state to the end of the
* VAR state. VARM (the VAR flop's master, high from the clock's fall in the last state) covers
* the gap between RST falling on the clock edge and VAR rising a clock-to-Q later: CMP is
* still coming back from the last crossing then, and the crossing never falls in the VAR
* state (design description, section 1, the window), so no edge is lost.
* olr's nor3 drives the latch's reset pair (3.0u) and setb directly: VARM's NMOS 0.6u, RST's
* 0.3u (RST's load as before); VAR's 0.15u, as a load on VAR it trims the VAR length (0.3u
* -0.6 ps at tt and -1.1 ps at ss, 0.6u -1.7 ps at tt)
XMr1a rx1  RST  VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMr1b rx2  var  rx1  VDDA sg13_lv_pmos w=1.2u l=0.13u
XMr1c olrb varm rx2  VDDA sg13_lv_pmos w=1.2u l=0.13u
XMr1d olrb RST  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMr1e olrb var  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMr1f olrb varm VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
* the reset gates the set in n1's NMOS stack, so OUTL rises through one PMOS, not a stack:
* set path CMP 1.8u over olrb 2.4u (its node sits at VSSA), CMP's load 2.4u as before
XMo1a n1x  CMP  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMo1b n1   outl n1x  VDDA sg13_lv_pmos w=0.6u l=0.13u
XMo1r n1   olrb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMo1c n1   CMP  n1y  VSSA sg13_lv_nmos w=1.8u l=0.13u
XMo1d n1   outl n1y  VSSA sg13_lv_nmos w=0.6u l=0.13u
XMo1e n1y  olrb VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u
* OUTL rises through 2.4u (the set), falls through 0.6u (the reset, a half state to do it)
XMo2p outl n1   VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMo2n outl n1   VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
* groups back to CAP from the clock's fall in the last state, held by VARM (the VAR flop's
* master, high to the VAR state's clock fall): outlb = NOT(OUTL AND NOT VARM AND (LASTB OR CLK)),
* so the lines settle on CAP before the release without waiting for OLR to clear OUTL, and
* RST's buffer carries no added load. CLK next to the output in the PMOS stack (1.8u, the
* early edge); the set to DUMP goes down three NMOS (1.2u), off the timed path
XMo3p1 o3y   lastb VDDA VDDA sg13_lv_pmos w=1.8u l=0.13u
XMo3p2 outlb CLK   o3y  VDDA sg13_lv_pmos w=1.8u l=0.13u
XMo3p3 outlb varmb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMo3p4 outlb outl  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMo3n1 outlb outl  o3x  VSSA sg13_lv_nmos w=1.2u l=0.13u
XMo3n2 o3x   varmb o3z  VSSA sg13_lv_nmos w=1.2u l=0.13u
XMo3n3 o3z   lastb VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u
XMo3n4 o3z   CLK   VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u
Xo4   outlb outlg  VDDA VSSA drv_inv4
Xo5   outlb outlbi VDDA VSSA drv_inv1
Xo6   outlbi outlbg VDDA VSSA drv_inv4
* --- RST = NOT(PDB AND (LASTB OR CLK) AND (VARB OR LASTB)), PDB next to the output ---
XMrp1 rst0 PDB   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMrp2 y1   lastb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMrp3 rst0 CLK   y1   VDDA sg13_lv_pmos w=1.2u l=0.13u
XMrp4 y2   varb  VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMrp5 rst0 lastb y2   VDDA sg13_lv_pmos w=1.2u l=0.13u
XMrn1 rst0 PDB   x1   VSSA sg13_lv_nmos w=0.9u l=0.13u
XMrn2 x1   lastb x2   VSSA sg13_lv_nmos w=0.9u l=0.13u
XMrn3 x1   CLK   x2   VSSA sg13_lv_nmos w=0.9u l=0.13u
XMrn4 x2   varb  VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
XMrn5 x2   lastb VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
* buffer to the reset switch gate (sc_core, assumed up to 60 fF)
Xr1   rst0 rst1 VDDA VSSA drv_inv2
XMrop RST rst1 VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u
XMron RST rst1 VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u

* --- group gates: S_g = AOI(VAR, KB_g, OUTL) and SB_g = OAI(VARB, K_g, OUTLB), each through
* two inverters sized for the group: pre-driver q x1, driver m x1 (x1 = P 0.6u / N 0.3u),
* the driver's S-line PMOS and SB-line NMOS trimmed per group for equal off times
* T + t_f - t_r, set on a former bench load of 2^g x 0.5u of gate per line; on sc_core's
* own lines the groups' off times spread wider (notes/drv-tran-load.md);
* groups 0, 1 and X padded with a dummy PMOS gate to 4 units so the small groups see the
* fanout of group 2 ---
* group 0: load 1u of switch gate per line; pre-driver x1, driver x1
Xas0 var kb0 outlg sa0 VDDA VSSA drv_aoi21
XMs0p1 sb0i sa0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMs0n1 sb0i sa0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMs0p2 S0 sb0i VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XMs0n2 S0 sb0i VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
Xab0 varb k0 outlbg ba0 VDDA VSSA drv_oai21
XMb0p1 s0i ba0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb0n1 s0i ba0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMb0p2 SB0 s0i VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb0n2 SB0 s0i VSSA VSSA sg13_lv_nmos w=0.30u l=0.13u
XMds0 VDDA S0 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XMdb0 VDDA SB0 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
* group 1: load 2u of switch gate per line; pre-driver x1, driver x1
Xas1 var kb1 outlg sa1 VDDA VSSA drv_aoi21
XMs1p1 sb1i sa1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMs1n1 sb1i sa1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMs1p2 S1 sb1i VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XMs1n2 S1 sb1i VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
Xab1 varb k1 outlbg ba1 VDDA VSSA drv_oai21
XMb1p1 s1i ba1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb1n1 s1i ba1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMb1p2 SB1 s1i VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb1n2 SB1 s1i VSSA VSSA sg13_lv_nmos w=0.30u l=0.13u
XMds1 VDDA S1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMdb1 VDDA SB1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
* group 2: load 4u of switch gate per line; pre-driver x1, driver x1
Xas2 var kb2 outlg sa2 VDDA VSSA drv_aoi21
XMs2p1 sb2i sa2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMs2n1 sb2i sa2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMs2p2 S2 sb2i VDDA VDDA sg13_lv_pmos w=0.59u l=0.13u
XMs2n2 S2 sb2i VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
Xab2 varb k2 outlbg ba2 VDDA VSSA drv_oai21
XMb2p1 s2i ba2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb2n1 s2i ba2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMb2p2 SB2 s2i VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb2n2 SB2 s2i VSSA VSSA sg13_lv_nmos w=0.34u l=0.13u
* group 3: load 8u of switch gate per line; pre-driver x1, driver x2
Xas3 var kb3 outlg sa3 VDDA VSSA drv_aoi21
XMs3p1 sb3i sa3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMs3n1 sb3i sa3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMs3p2 S3 sb3i VDDA VDDA sg13_lv_pmos w=1.08u l=0.13u
XMs3n2 S3 sb3i VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
Xab3 varb k3 outlbg ba3 VDDA VSSA drv_oai21
XMb3p1 s3i ba3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb3n1 s3i ba3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMb3p2 SB3 s3i VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMb3n2 SB3 s3i VSSA VSSA sg13_lv_nmos w=0.69u l=0.13u
* group 4: load 16u of switch gate per line; pre-driver x2, driver x4
Xas4 var kb4 outlg sa4 VDDA VSSA drv_aoi21
XMs4p1 sb4i sa4 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMs4n1 sb4i sa4 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XMs4p2 S4 sb4i VDDA VDDA sg13_lv_pmos w=2.40u l=0.13u
XMs4n2 S4 sb4i VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u
Xab4 varb k4 outlbg ba4 VDDA VSSA drv_oai21
XMb4p1 s4i ba4 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMb4n1 s4i ba4 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XMb4p2 SB4 s4i VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMb4n2 SB4 s4i VSSA VSSA sg13_lv_nmos w=1.20u l=0.13u
* group 5: load 32u of switch gate per line; pre-driver x3, driver x8
Xas5 var kb5 outlg sa5 VDDA VSSA drv_aoi21
XMs5p1 sb5i sa5 VDDA VDDA sg13_lv_pmos w=1.8u l=0.13u
XMs5n1 sb5i sa5 VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
XMs5p2 S5 sb5i VDDA VDDA sg13_lv_pmos w=5.04u l=0.13u
XMs5n2 S5 sb5i VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u
Xab5 varb k5 outlbg ba5 VDDA VSSA drv_oai21
XMb5p1 s5i ba5 VDDA VDDA sg13_lv_pmos w=1.8u l=0.13u
XMb5n1 s5i ba5 VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
XMb5p2 SB5 s5i VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u
XMb5n2 SB5 s5i VSSA VSSA sg13_lv_nmos w=2.40u l=0.13u
* group 6: load 1u of switch gate per line; pre-driver x1, driver x1
Xas6 var VDDA outlg sa6 VDDA VSSA drv_aoi21
XMs6p1 sb6i sa6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMs6n1 sb6i sa6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMs6p2 S6 sb6i VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XMs6n2 S6 sb6i VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
Xab6 varb VSSA outlbg ba6 VDDA VSSA drv_oai21
XMb6p1 s6i ba6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb6n1 s6i ba6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMb6p2 SB6 s6i VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMb6n2 SB6 s6i VSSA VSSA sg13_lv_nmos w=0.30u l=0.13u
XMds6 VDDA S6 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XMdb6 VDDA SB6 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u

* --- OUT pulse: set on OUTL rising (edge pulse of about 60 ps), reset a self-timed delay later ---
* edge pulse: setb low while OUTL is high and its delayed complement still high
Xe1   outl e1 VDDA VSSA drv_invw
Xe2   e1   e2 VDDA VSSA drv_invw
Xe3   e2   e3 VDDA VSSA drv_invw
* setb = NOT(OUTL AND e3 AND rpb AND olrb): no set while the delay's reset or OLR is active,
* so an OUTL set after RST has risen makes no OUT edge in the next cycle
XMesp1 setb outl VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMesp2 setb e3   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMesp3 setb rpb  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMesp4 setb olrb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMesn1 setb outl es1  VSSA sg13_lv_nmos w=0.9u l=0.13u
XMesn2 es1  e3   es2  VSSA sg13_lv_nmos w=1.2u l=0.13u
XMesn3 es2  rpb  es3  VSSA sg13_lv_nmos w=1.2u l=0.13u
XMesn4 es3  olrb VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u
* NAND set/reset latch: p = NOT(setb AND pb), pb = NOT(p AND rpb)
Xp1   setb pb p  VDDA VSSA drv_nand2
Xp2   rpb  p  pb VDDA VSSA drv_nand2
* delay: while p is high or PDB low, cd charges through a weak PMOS (0.15u/0.5u, gate at
* VSSA, a few uA) into 17.5 fF of MIM; while p is low and PDB high an NMOS empties it at once
* (re-armed within 0.1 ns). dn = NOT(p OR NOT PDB): in power-down the delay reads done, so
* rpb holds the pulse latch reset and OUT low from the operating point on, while a pulse
* begun before PDB falls already has dn low and ends whole by its own delay
Xdn   p    pd  dn VDDA VSSA drv_nor2
XMdc  cd1 dn   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMdw  cd  VSSA cd1  VDDA sg13_lv_pmos w=0.15u l=0.5u
XMdr  cd  dn   VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
* 17.5 fF: high 1.86 ns at tt, 1.39 at ff; low 1.56 ns at ss_1v08_85c, where the pulse is longest
XCd   cd  VSSA cap_cmim w=3.41u l=3.41u
Xd1   cd  db   VDDA VSSA drv_inv1
* reset of p, active low: rpb = db (done = cd past the threshold, db low)
Xd2   db  rpn VDDA VSSA drv_inv1
Xd3   rpn rpb VDDA VSSA drv_inv1
* OUT buffer: 50 fF
Xob1  pb  ob1 VDDA VSSA drv_inv2
Xob2  ob1 ob2 VDDA VSSA drv_inv2
XMoup OUT ob2 VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u
XMoun OUT ob2 VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u

.ends sc_drv
