* tdc: replica range chain sampled one reference period after launch

.subckt tdc ck arm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 vdd vss

* inputs
* buf_2: one gate on the shared reference, sharp edges into three clock pins
xckbuf ckb ck vdd vss sg13g2_buf_2
* buf_1: one gate on the controller's arm line
xarmbuf armb arm vdd vss sg13g2_buf_1

* Every flop is cleared while arm is low, so the launch and gate state never depends on ck
* having run. Reset release trails armb by this buffer, so where arm rises within the
* launch flop's hold time after a ck edge, the flop is still in reset at that edge and
* cannot launch one period early.
* buf_4: 24 reset pins and the row wire, about 90 fF
xrstbuf rst_n armb vdd vss sg13g2_buf_4
* reset wire along the flop row, about 300 um
xcrst rst_n vss cparasitic c=30f

* launch and one-shot sample clock
* dfrbpq_2: the first unit's input is about 13 um of gate, which the _1 flop
* drives with a 220 ps edge at slow
xlaunch chain0 ckb armb rst_n vdd vss sg13g2_dfrbpq_2
* dfrbpq_1: smallest kit flop with reset
xlaunched launched ckb chain0 rst_n vdd vss sg13g2_dfrbpq_1
* enable = chain0 and not launched, high for the one period after launch
xgate enable launched chain0 vdd vss sg13g2_nor2b_1
xcgate gclk ckb enable vdd vss sg13g2_lgcp_1
* buf_8: 22 clock pins and the row wire, about 75 fF
xsclkbuf sclk gclk vdd vss sg13g2_buf_8
* sample clock wire along the flop row, about 300 um
xcsclk sclk vss cparasitic c=30f

* range units in exit mode (t low, tb and ri high), as on the code-0 path of a stage
xunit1 chain0 fwd1 vdd chain1 vss vdd vdd vss rdu
xunit2 chain1 fwd2 vdd chain2 vss vdd vdd vss rdu
xunit3 chain2 fwd3 vdd chain3 vss vdd vdd vss rdu
xunit4 chain3 fwd4 vdd chain4 vss vdd vdd vss rdu
xunit5 chain4 fwd5 vdd chain5 vss vdd vdd vss rdu
xunit6 chain5 fwd6 vdd chain6 vss vdd vdd vss rdu
xunit7 chain6 fwd7 vdd chain7 vss vdd vdd vss rdu
xunit8 chain7 fwd8 vdd chain8 vss vdd vdd vss rdu
xunit9 chain8 fwd9 vdd chain9 vss vdd vdd vss rdu
xunit10 chain9 fwd10 vdd chain10 vss vdd vdd vss rdu
xunit11 chain10 fwd11 vdd chain11 vss vdd vdd vss rdu
xunit12 chain11 fwd12 vdd chain12 vss vdd vdd vss rdu
xunit13 chain12 fwd13 vdd chain13 vss vdd vdd vss rdu
xunit14 chain13 fwd14 vdd chain14 vss vdd vdd vss rdu
xunit15 chain14 fwd15 vdd chain15 vss vdd vdd vss rdu
xunit16 chain15 fwd16 vdd chain16 vss vdd vdd vss rdu
xunit17 chain16 fwd17 vdd chain17 vss vdd vdd vss rdu
xunit18 chain17 fwd18 vdd chain18 vss vdd vdd vss rdu
xunit19 chain18 fwd19 vdd chain19 vss vdd vdd vss rdu
xunit20 chain19 fwd20 vdd chain20 vss vdd vdd vss rdu
xunit21 chain20 fwd21 vdd chain21 vss vdd vdd vss rdu
xunit22 chain21 fwd22 vdd chain22 vss vdd vdd vss rdu
xunit23 chain22 fwd23 vdd chain23 vss vdd vdd vss rdu
xunit24 chain23 fwd24 vdd chain24 vss vdd vdd vss rdu
xunit25 chain24 fwd25 vdd chain25 vss vdd vdd vss rdu
xunit26 chain25 fwd26 vdd chain26 vss vdd vdd vss rdu
xunit27 chain26 fwd27 vdd chain27 vss vdd vdd vss rdu
xunit28 chain27 fwd28 vdd chain28 vss vdd vdd vss rdu
xunit29 chain28 fwd29 vdd chain29 vss vdd vdd vss rdu
xunit30 chain29 fwd30 vdd chain30 vss vdd vdd vss rdu
xunit31 chain30 fwd31 vdd chain31 vss vdd vdd vss rdu
xunit32 chain31 fwd32 vdd chain32 vss vdd vdd vss rdu
xunit33 chain32 fwd33 vdd chain33 vss vdd vdd vss rdu
xunit34 chain33 fwd34 vdd chain34 vss vdd vdd vss rdu
xunit35 chain34 fwd35 vdd chain35 vss vdd vdd vss rdu
xunit36 chain35 fwd36 vdd chain36 vss vdd vdd vss rdu
xunit37 chain36 fwd37 vdd chain37 vss vdd vdd vss rdu
xunit38 chain37 fwd38 vdd chain38 vss vdd vdd vss rdu
xunit39 chain38 fwd39 vdd chain39 vss vdd vdd vss rdu
xunit40 chain39 fwd40 vdd chain40 vss vdd vdd vss rdu
xunit41 chain40 fwd41 vdd chain41 vss vdd vdd vss rdu
xunit42 chain41 fwd42 vdd chain42 vss vdd vdd vss rdu
xunit43 chain42 fwd43 vdd chain43 vss vdd vdd vss rdu
xunit44 chain43 fwd44 vdd chain44 vss vdd vdd vss rdu
xunit45 chain44 fwd45 vdd chain45 vss vdd vdd vss rdu
xunit46 chain45 fwd46 vdd chain46 vss vdd vdd vss rdu
xunit47 chain46 fwd47 vdd chain47 vss vdd vdd vss rdu
xunit48 chain47 fwd48 vdd chain48 vss vdd vdd vss rdu
xunit49 chain48 fwd49 vdd chain49 vss vdd vdd vss rdu
xunit50 chain49 fwd50 vdd chain50 vss vdd vdd vss rdu
xunit51 chain50 fwd51 vdd chain51 vss vdd vdd vss rdu
xunit52 chain51 fwd52 vdd chain52 vss vdd vdd vss rdu
xunit53 chain52 fwd53 vdd chain53 vss vdd vdd vss rdu
xunit54 chain53 fwd54 vdd chain54 vss vdd vdd vss rdu
xunit55 chain54 fwd55 vdd chain55 vss vdd vdd vss rdu
xunit56 chain55 fwd56 vdd chain56 vss vdd vdd vss rdu
xunit57 chain56 fwd57 vdd chain57 vss vdd vdd vss rdu
xunit58 chain57 fwd58 vdd chain58 vss vdd vdd vss rdu
xunit59 chain58 fwd59 vdd chain59 vss vdd vdd vss rdu
xunit60 chain59 fwd60 vdd chain60 vss vdd vdd vss rdu
xunit61 chain60 fwd61 vdd chain61 vss vdd vdd vss rdu
xunit62 chain61 fwd62 vdd chain62 vss vdd vdd vss rdu
xunit63 chain62 fwd63 vdd chain63 vss vdd vdd vss rdu
xunit64 chain63 fwd64 vdd chain64 vss vdd vdd vss rdu
xunit65 chain64 fwd65 vdd chain65 vss vdd vdd vss rdu
xunit66 chain65 fwd66 vdd chain66 vss vdd vdd vss rdu
xunit67 chain66 fwd67 vdd chain67 vss vdd vdd vss rdu
xunit68 chain67 fwd68 vdd chain68 vss vdd vdd vss rdu
xunit69 chain68 fwd69 vdd chain69 vss vdd vdd vss rdu
xunit70 chain69 fwd70 vdd chain70 vss vdd vdd vss rdu
xunit71 chain70 fwd71 vdd chain71 vss vdd vdd vss rdu
xunit72 chain71 fwd72 vdd chain72 vss vdd vdd vss rdu
xunit73 chain72 fwd73 vdd chain73 vss vdd vdd vss rdu
xunit74 chain73 fwd74 vdd chain74 vss vdd vdd vss rdu
xunit75 chain74 fwd75 vdd chain75 vss vdd vdd vss rdu
xunit76 chain75 fwd76 vdd chain76 vss vdd vdd vss rdu
xunit77 chain76 fwd77 vdd chain77 vss vdd vdd vss rdu
xunit78 chain77 fwd78 vdd chain78 vss vdd vdd vss rdu
xunit79 chain78 fwd79 vdd chain79 vss vdd vdd vss rdu
xunit80 chain79 fwd80 vdd chain80 vss vdd vdd vss rdu
xunit81 chain80 fwd81 vdd chain81 vss vdd vdd vss rdu
xunit82 chain81 fwd82 vdd chain82 vss vdd vdd vss rdu
xunit83 chain82 fwd83 vdd chain83 vss vdd vdd vss rdu
xunit84 chain83 fwd84 vdd chain84 vss vdd vdd vss rdu
xunit85 chain84 fwd85 vdd chain85 vss vdd vdd vss rdu
xunit86 chain85 fwd86 vdd chain86 vss vdd vdd vss rdu
xunit87 chain86 fwd87 vdd chain87 vss vdd vdd vss rdu
xunit88 chain87 fwd88 vdd chain88 vss vdd vdd vss rdu

* unit to unit, abutted cells
xclink0 chain0 vss cparasitic c=0.3f
xclink1 chain1 vss cparasitic c=0.3f
xclink2 chain2 vss cparasitic c=0.3f
xclink3 chain3 vss cparasitic c=0.3f
xclink4 chain4 vss cparasitic c=0.3f
xclink5 chain5 vss cparasitic c=0.3f
xclink6 chain6 vss cparasitic c=0.3f
xclink7 chain7 vss cparasitic c=0.3f
xclink8 chain8 vss cparasitic c=0.3f
xclink9 chain9 vss cparasitic c=0.3f
xclink10 chain10 vss cparasitic c=0.3f
xclink11 chain11 vss cparasitic c=0.3f
xclink12 chain12 vss cparasitic c=0.3f
xclink13 chain13 vss cparasitic c=0.3f
xclink14 chain14 vss cparasitic c=0.3f
xclink15 chain15 vss cparasitic c=0.3f
xclink16 chain16 vss cparasitic c=0.3f
xclink17 chain17 vss cparasitic c=0.3f
xclink18 chain18 vss cparasitic c=0.3f
xclink19 chain19 vss cparasitic c=0.3f
xclink20 chain20 vss cparasitic c=0.3f
xclink21 chain21 vss cparasitic c=0.3f
xclink22 chain22 vss cparasitic c=0.3f
xclink23 chain23 vss cparasitic c=0.3f
xclink24 chain24 vss cparasitic c=0.3f
xclink25 chain25 vss cparasitic c=0.3f
xclink26 chain26 vss cparasitic c=0.3f
xclink27 chain27 vss cparasitic c=0.3f
xclink28 chain28 vss cparasitic c=0.3f
xclink29 chain29 vss cparasitic c=0.3f
xclink30 chain30 vss cparasitic c=0.3f
xclink31 chain31 vss cparasitic c=0.3f
xclink32 chain32 vss cparasitic c=0.3f
xclink33 chain33 vss cparasitic c=0.3f
xclink34 chain34 vss cparasitic c=0.3f
xclink35 chain35 vss cparasitic c=0.3f
xclink36 chain36 vss cparasitic c=0.3f
xclink37 chain37 vss cparasitic c=0.3f
xclink38 chain38 vss cparasitic c=0.3f
xclink39 chain39 vss cparasitic c=0.3f
xclink40 chain40 vss cparasitic c=0.3f
xclink41 chain41 vss cparasitic c=0.3f
xclink42 chain42 vss cparasitic c=0.3f
xclink43 chain43 vss cparasitic c=0.3f
xclink44 chain44 vss cparasitic c=0.3f
xclink45 chain45 vss cparasitic c=0.3f
xclink46 chain46 vss cparasitic c=0.3f
xclink47 chain47 vss cparasitic c=0.3f
xclink48 chain48 vss cparasitic c=0.3f
xclink49 chain49 vss cparasitic c=0.3f
xclink50 chain50 vss cparasitic c=0.3f
xclink51 chain51 vss cparasitic c=0.3f
xclink52 chain52 vss cparasitic c=0.3f
xclink53 chain53 vss cparasitic c=0.3f
xclink54 chain54 vss cparasitic c=0.3f
xclink55 chain55 vss cparasitic c=0.3f
xclink56 chain56 vss cparasitic c=0.3f
xclink57 chain57 vss cparasitic c=0.3f
xclink58 chain58 vss cparasitic c=0.3f
xclink59 chain59 vss cparasitic c=0.3f
xclink60 chain60 vss cparasitic c=0.3f
xclink61 chain61 vss cparasitic c=0.3f
xclink62 chain62 vss cparasitic c=0.3f
xclink63 chain63 vss cparasitic c=0.3f
xclink64 chain64 vss cparasitic c=0.3f
xclink65 chain65 vss cparasitic c=0.3f
xclink66 chain66 vss cparasitic c=0.3f
xclink67 chain67 vss cparasitic c=0.3f
xclink68 chain68 vss cparasitic c=0.3f
xclink69 chain69 vss cparasitic c=0.3f
xclink70 chain70 vss cparasitic c=0.3f
xclink71 chain71 vss cparasitic c=0.3f
xclink72 chain72 vss cparasitic c=0.3f
xclink73 chain73 vss cparasitic c=0.3f
xclink74 chain74 vss cparasitic c=0.3f
xclink75 chain75 vss cparasitic c=0.3f
xclink76 chain76 vss cparasitic c=0.3f
xclink77 chain77 vss cparasitic c=0.3f
xclink78 chain78 vss cparasitic c=0.3f
xclink79 chain79 vss cparasitic c=0.3f
xclink80 chain80 vss cparasitic c=0.3f
xclink81 chain81 vss cparasitic c=0.3f
xclink82 chain82 vss cparasitic c=0.3f
xclink83 chain83 vss cparasitic c=0.3f
xclink84 chain84 vss cparasitic c=0.3f
xclink85 chain85 vss cparasitic c=0.3f
xclink86 chain86 vss cparasitic c=0.3f
xclink87 chain87 vss cparasitic c=0.3f
xclink88 chain88 vss cparasitic c=0.3f
* tap wire down to the flop row, about 10 um, on every 4th unit only
xctap1 chain4 vss cparasitic c=1f
xctap2 chain8 vss cparasitic c=1f
xctap3 chain12 vss cparasitic c=1f
xctap4 chain16 vss cparasitic c=1f
xctap5 chain20 vss cparasitic c=1f
xctap6 chain24 vss cparasitic c=1f
xctap7 chain28 vss cparasitic c=1f
xctap8 chain32 vss cparasitic c=1f
xctap9 chain36 vss cparasitic c=1f
xctap10 chain40 vss cparasitic c=1f
xctap11 chain44 vss cparasitic c=1f
xctap12 chain48 vss cparasitic c=1f
xctap13 chain52 vss cparasitic c=1f
xctap14 chain56 vss cparasitic c=1f
xctap15 chain60 vss cparasitic c=1f
xctap16 chain64 vss cparasitic c=1f
xctap17 chain68 vss cparasitic c=1f
xctap18 chain72 vss cparasitic c=1f
xctap19 chain76 vss cparasitic c=1f
xctap20 chain80 vss cparasitic c=1f
xctap21 chain84 vss cparasitic c=1f
xctap22 chain88 vss cparasitic c=1f

* sample flops, q0 on the first tap
xsample1 q0 sclk chain4 rst_n vdd vss sg13g2_dfrbpq_1
xsample2 q1 sclk chain8 rst_n vdd vss sg13g2_dfrbpq_1
xsample3 q2 sclk chain12 rst_n vdd vss sg13g2_dfrbpq_1
xsample4 q3 sclk chain16 rst_n vdd vss sg13g2_dfrbpq_1
xsample5 q4 sclk chain20 rst_n vdd vss sg13g2_dfrbpq_1
xsample6 q5 sclk chain24 rst_n vdd vss sg13g2_dfrbpq_1
xsample7 q6 sclk chain28 rst_n vdd vss sg13g2_dfrbpq_1
xsample8 q7 sclk chain32 rst_n vdd vss sg13g2_dfrbpq_1
xsample9 q8 sclk chain36 rst_n vdd vss sg13g2_dfrbpq_1
xsample10 q9 sclk chain40 rst_n vdd vss sg13g2_dfrbpq_1
xsample11 q10 sclk chain44 rst_n vdd vss sg13g2_dfrbpq_1
xsample12 q11 sclk chain48 rst_n vdd vss sg13g2_dfrbpq_1
xsample13 q12 sclk chain52 rst_n vdd vss sg13g2_dfrbpq_1
xsample14 q13 sclk chain56 rst_n vdd vss sg13g2_dfrbpq_1
xsample15 q14 sclk chain60 rst_n vdd vss sg13g2_dfrbpq_1
xsample16 q15 sclk chain64 rst_n vdd vss sg13g2_dfrbpq_1
xsample17 q16 sclk chain68 rst_n vdd vss sg13g2_dfrbpq_1
xsample18 q17 sclk chain72 rst_n vdd vss sg13g2_dfrbpq_1
xsample19 q18 sclk chain76 rst_n vdd vss sg13g2_dfrbpq_1
xsample20 q19 sclk chain80 rst_n vdd vss sg13g2_dfrbpq_1
xsample21 q20 sclk chain84 rst_n vdd vss sg13g2_dfrbpq_1
xsample22 q21 sclk chain88 rst_n vdd vss sg13g2_dfrbpq_1

.ends
