* ab_rx: the Alert-Bridge receiver, top level (included by the decks; not a leaf cell).
* 6.78 MHz adaptive synchronous rectifier: a full bridge whose edges are timed by a charge-pump PLL locked
* to the coil current's zero crossings (sensed on QNA's V_DS by ab_zcd), with the phase code PH and the PWM
* duty set by the output-voltage loop (ab_ea, ab_ramp, ab_pwm). ab_ovp clamps VOUT whatever EN does.
* Ports: AC1 AC2 VOUT VDRV PGND VDD VSS IBIAS VREF EN PH0 PH1 PH2 PH3 TMODE TCLK LOCK
*   VDRV is the drivers' rail, a power pad of its own bonded to VOUT on the board (the architecture has the
*   drivers on VOUT inside; a pad of their own keeps the bridge's commutation currents out of the gate
*   drivers' rail and lets a bench measure gate-drive power apart).
.subckt ab_rx AC1 AC2 VOUT VDRV PGND VDD VSS IBIAS VREF EN PH0 PH1 PH2 PH3 TMODE TCLK LOCK
xbias IBIAS EN VDD VSS IZCD IOVP IPWM IEA IRAMP ICP IVCO ab_bias
xzcd AC1 PGND GNA EN IZCD VDD VSS ZC ab_zcd
xpll REF FB EN GEAR ICP IVCO VDD VSS PHR0 PHR1 PHR2 PHR3 P0 P4 P8 P12 FBTAP VCTRL LOCK NOREF ab_pll
xrep FBTAP VDD VSS VDRV PGND FB ab_drvrep
xtim P0 P8 P4 P12 PWMO ZC TCLK TMODE EN LOCK NOREF OVP PH0 PH1 PH2 PH3 VDD VSS
+ INA INB RRST REF GEAR RUN LSON GATEN PHR0 PHR1 PHR2 PHR3 ab_timing
xramp RRST IRAMP VDD VSS RAMP ab_ramp
xpwm RAMP VERR IPWM VDD VSS PWMO ab_pwm
xea VOUT VREF RUN IEA VDD VSS VERR ab_ea
xovp VOUT VREF IOVP VDD VSS OVP ab_ovp
xdrva INA LSON GATEN VDD VSS VDRV PGND GPA GNA ab_driver
xdrvb INB LSON GATEN VDD VSS VDRV PGND GPB GNB ab_driver
xbr AC1 AC2 VOUT PGND GPA GNA GPB GNB ab_bridge
* on-chip decoupling (kit MIM): VDD 100 pF for the logic's edge currents behind a 1 nH pin
xcdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=20
.ends ab_rx
