* ancrel_ls: level shifters
* ---- VDDH inverter: logic inverter of hv devices ----
.subckt ancrel_ls_invh vdd vss a y
XP y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ about 2x the NMOS width: balanced edges at VDDH
XN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum L for speed
.ends ancrel_ls_invh

* ---- VDDH two-input NOR ----
.subckt ancrel_ls_nor2h vdd vss a b y
XPA m a vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 $ series PMOS pair: twice the inverter width for the stack
XPB y b m vdd sg13_hv_pmos w=4u l=0.4u ng=1 $ series PMOS, output side
XNA y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ parallel pull-down A
XNB y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ parallel pull-down B
.ends ancrel_ls_nor2h

* ---- VDDH delay: inverter, rhigh into cap_cmim, inverter (non-inverting, yb = inverted tap) ----
.subckt ancrel_ls_dlyh vdd vss a y yb
XI1 vdd vss a ai ancrel_ls_invh $ drives the RC; the RC node swings rail to rail
XR ai rc vss rhigh w=0.5u l=34u $ 100 kOhm typical (65 kOhm at fast): low enough that rc is set by ai, not by the op search's shunt, until late
XC rc vss cap_cmim w=26u l=26u $ about 1.0 pF (676 um2): with XR about 100 ns RC at typical, the non-overlap gap, >= 20 ns at fast
XI2 vdd vss rc y ancrel_ls_invh $ restores the edge: y = a delayed
XI3 vdd vss y yb ancrel_ls_invh $ yb = a delayed, inverted
.ends ancrel_ls_dlyh

* ---- one up-shifter bit: VDDL input -> VDDH q (same polarity) and qb ----
* fa = 1 forces q = 1, fb = 1 forces q = 0 (VDDH-level force inputs, used while VDDL is absent).
.subckt ancrel_ls_up vddh vddl vss in fa fb q qb
XLP inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 $ VDDL inverter (1.2 V devices): complement for the second pull-down
XLN inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ VDDL inverter NMOS
XNA xa in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ pull-down: at 1.08 V, -40 C, ss it sinks about 8x the PMOS load's current
XNB xb inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ complementary pull-down, same size
XPA xa xb vddh vddh sg13_hv_pmos w=0.5u l=2u ng=1 $ weak cross-coupled load: long L so the 0.3 V-overdrive NMOS wins
XPB xb xa vddh vddh sg13_hv_pmos w=0.5u l=2u ng=1 $ weak cross-coupled load, other side
XFA xa fa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ force q = 1 (both inputs are 0 V while VDDL is absent: no fight)
XFB xb fb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ force q = 0
XIQ vddh vss xa q ancrel_ls_invh $ output buffer: q = in at VDDH level
XIQB vddh vss xb qb ancrel_ls_invh $ output buffer: qb = complement
.ends ancrel_ls_up

* ---- down-shifter stage: VDDH-level input -> VDDL-level output, non-inverting ----
.subckt ancrel_ls_dn vddl vss a y
XP1 an a vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 $ hv PMOS on VDDL: its gate sees up to VDDH; 2 um for Vsg = 1.08 V at -40 C
XN1 an a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ hv NMOS: gate at VDDH level
XP2 y an vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 $ VDDL inverter (1.2 V devices): restores polarity, drives the logic input
XN2 y an vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ VDDL inverter NMOS
.ends ancrel_ls_dn

.subckt ancrel_ls vddh vddl vss trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l out ok
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb cca ccb cmp_l ok_l

* ---- VDDL present (R4), in the VDDH domain ----
XRS vddh vlb vss rhigh w=0.5u l=1700u $ 5 MOhm pull-up: 0.66 uA at 3.3 V with VDDL present, nothing with it absent
XMS vlb vddl vss vss sg13_hv_nmos w=1u l=1u ng=1 $ sense: 1 um x 1 um sinks > 10 uA at 1.08 V (-40 C): vlb low; trips near 0.6 V
XIS1 vddh vss vlb vlok ancrel_ls_invh $ vlok = 1 with VDDL present
XIS2 vddh vss vlok vlf ancrel_ls_invh $ vlf = 1 forces the shifters while VDDL is absent
XCWS vlf vss cparasitic c=20f $ wire load estimate: the force line along the seven shifters

* ---- trim bits: forced to 100000 while VDDL is absent ----
XU5 vddh vddl vss trim_l5 vlf vss t5 tb5 ancrel_ls_up $ bit 5: forced to 1
XU4 vddh vddl vss trim_l4 vss vlf t4 tb4 ancrel_ls_up $ bit 4: forced to 0
XU3 vddh vddl vss trim_l3 vss vlf t3 tb3 ancrel_ls_up $ bit 3: forced to 0
XU2 vddh vddl vss trim_l2 vss vlf t2 tb2 ancrel_ls_up $ bit 2: forced to 0
XU1 vddh vddl vss trim_l1 vss vlf t1 tb1 ancrel_ls_up $ bit 1: forced to 0
XU0 vddh vddl vss trim_l0 vss vlf t0 tb0 ancrel_ls_up $ bit 0: forced to 0

* ---- cal: up-shift, then non-overlapping phases (R8) ----
XUC vddh vddl vss cal_l vss vlf ca cab ancrel_ls_up $ cal request at VDDH; forced to 0 while VDDL is absent
XNC1 vddh vss ca cad calb ancrel_ls_nor2h $ calb = NOR(ca, ca delayed): falls with the request, rises one delay after it has fallen (feed-forward: unique DC state)
XNC2 vddh vss cab cad_b cal ancrel_ls_nor2h $ cal = ca AND ca delayed: rises one delay after the request (calb already fell), falls with it
XDC1 vddh vss ca cad cad_b ancrel_ls_dlyh $ the request delayed (cad) and inverted (cad_b): from ca, not from cal, so no loop
XDC2 vddh vss calb calbd calbd_b ancrel_ls_dlyh $ calb delayed, and inverted for cca
XNC3 vddh vss cad calbd_b cca ancrel_ls_nor2h $ cca = NOT (ca delayed) AND calb delayed: falls as cal rises, so the Miller switches stay closed through the mux's gap (gp held at kp, gn on its Cc); rises a delay after calb
XIC4 vddh vss cca ccb ancrel_ls_invh $ ccb = complement of cca (transmission-gate PMOS)
XCW1 cal vss cparasitic c=20f $ wire load estimate: cal to the ea mux
XCW2 calb vss cparasitic c=20f $ wire load estimate: calb to the ea mux
XCW3 cca vss cparasitic c=20f $ wire load estimate: cca to the Miller switches
XCW4 ccb vss cparasitic c=20f $ wire load estimate: ccb to the Miller switches

* ---- cmp: fb reader (VDDH NAND gated by cal, then inverter), shifted down ----
XRP1 nd out vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up (out): weak against the stack, for a threshold near Vref (1.10 to 1.27 V over the corners)
XRP2 nd cal vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up (cal): holds nd high in regulation
XRN1 nd out xr vss sg13_hv_nmos w=2u l=0.45u ng=1 $ NAND stack (out): 2 um with the 4 um below sets the threshold near Vref
XRN2 xr cal vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ NAND stack (cal): off in regulation, so no crowbar from out
XIR vddh vss nd cmph ancrel_ls_invh $ cmph = out high AND cal (VDDH level)
XDR vddl vss cmph cmp_l ancrel_ls_dn $ down to VDDL, non-inverting
XCW5 out vss cparasitic c=20f $ wire load estimate: the fb sense line

* ---- ok: down to VDDL, non-inverting ----
XDO vddl vss ok ok_l ancrel_ls_dn $ ok_l = ok; ok is at 0 V when VDDH is absent, so ok_l = 0

.ends ancrel_ls
