.subckt logic_loads d16_15 d16_14 d16_13 d16_12 d16_11 d16_10 d16_9 d16_8 d16_7 d16_6 d16_5 d16_4 d16_3 d16_2 d16_1 d16_0 clk_word vss
* The figures are from the routed logic of a clean-clone CI run on commit 90e1cc3 (flow bench,
* rx_logic_routed.spef) and from the typical Liberty of the SLVT buffers (INVBUF_SLVT_TT).
* Every d16 bit drives one BUFx2_ASAP7_75t_SL input (0.566 fF). A wire's grounded part is its SPEF total
* less the coupling that a capacitor below stands for, and it takes the wire spread with the cell wires.
.param pin=0.566f cwire={wire_scale*cap_scale}

* PINS
Cpin0 d16_0 vss {pin}
Cpin1 d16_1 vss {pin}
Cpin2 d16_2 vss {pin}
Cpin3 d16_3 vss {pin}
Cpin4 d16_4 vss {pin}
Cpin5 d16_5 vss {pin}
Cpin6 d16_6 vss {pin}
Cpin7 d16_7 vss {pin}
Cpin8 d16_8 vss {pin}
Cpin9 d16_9 vss {pin}
Cpin10 d16_10 vss {pin}
Cpin11 d16_11 vss {pin}
Cpin12 d16_12 vss {pin}
Cpin13 d16_13 vss {pin}
Cpin14 d16_14 vss {pin}
Cpin15 d16_15 vss {pin}

* ROUTED WIRES
* SPEF totals from 0.188 fF (d16_2) to 1.324 fF (d16_4), 9.46 fF over the bus
Cwire0 d16_0 vss {0.418f*cwire}
Cwire1 d16_1 vss {0.362f*cwire}
Cwire2 d16_2 vss {0.188f*cwire}
Cwire3 d16_3 vss {0.719f*cwire}
Cwire4 d16_4 vss {0.753f*cwire}
Cwire5 d16_5 vss {0.477f*cwire}
Cwire6 d16_6 vss {0.408f*cwire}
Cwire7 d16_7 vss {0.270f*cwire}
Cwire8 d16_8 vss {0.680f*cwire}
Cwire9 d16_9 vss {0.332f*cwire}
Cwire10 d16_10 vss {0.367f*cwire}
Cwire11 d16_11 vss {0.808f*cwire}
Cwire12 d16_12 vss {0.250f*cwire}
Cwire13 d16_13 vss {0.427f*cwire}
Cwire14 d16_14 vss {0.569f*cwire}
Cwire15 d16_15 vss {0.215f*cwire}

* COUPLING TO CLK_WORD
* The SPEF couples no d16 net to the clk_word tree by more than 0.01 fF, so 0.5 fF each is used.
Cword0 d16_0 clk_word {0.5f*cwire}
Cword1 d16_1 clk_word {0.5f*cwire}
Cword2 d16_2 clk_word {0.5f*cwire}
Cword3 d16_3 clk_word {0.5f*cwire}
Cword4 d16_4 clk_word {0.5f*cwire}
Cword5 d16_5 clk_word {0.5f*cwire}
Cword6 d16_6 clk_word {0.5f*cwire}
Cword7 d16_7 clk_word {0.5f*cwire}
Cword8 d16_8 clk_word {0.5f*cwire}
Cword9 d16_9 clk_word {0.5f*cwire}
Cword10 d16_10 clk_word {0.5f*cwire}
Cword11 d16_11 clk_word {0.5f*cwire}
Cword12 d16_12 clk_word {0.5f*cwire}
Cword13 d16_13 clk_word {0.5f*cwire}
Cword14 d16_14 clk_word {0.5f*cwire}
Cword15 d16_15 clk_word {0.5f*cwire}

* COUPLING BETWEEN BITS
* 0.5 fF between neighbours, or the SPEF figure where it is larger (d16_3 to d16_4). The SPEF's one other
* pair above 0.1 fF (d16_8 to d16_11) is added at its own figure.
Cnext0 d16_0 d16_1 {0.5f*cwire}
Cnext1 d16_1 d16_2 {0.5f*cwire}
Cnext2 d16_2 d16_3 {0.5f*cwire}
Cnext3 d16_3 d16_4 {0.572f*cwire}
Cnext4 d16_4 d16_5 {0.5f*cwire}
Cnext5 d16_5 d16_6 {0.5f*cwire}
Cnext6 d16_6 d16_7 {0.5f*cwire}
Cnext7 d16_7 d16_8 {0.5f*cwire}
Cnext8 d16_8 d16_9 {0.5f*cwire}
Cnext9 d16_9 d16_10 {0.5f*cwire}
Cnext10 d16_10 d16_11 {0.5f*cwire}
Cnext11 d16_11 d16_12 {0.5f*cwire}
Cnext12 d16_12 d16_13 {0.5f*cwire}
Cnext13 d16_13 d16_14 {0.5f*cwire}
Cnext14 d16_14 d16_15 {0.5f*cwire}
Cpair8 d16_8 d16_11 {0.425f*cwire}

* CLK_WORD
* Two BUFx8_ASAP7_75t_SL roots of the clock tree (0.915 fF each) and 5.555 fF of routed wire, in place of
* the 3 fF that the lane carried before.
Cword_pins clk_word vss 1.83f
Cword_wire clk_word vss {5.555f*cwire}
.ends logic_loads
