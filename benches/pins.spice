* common mode from the bench
* The loads and the input source return to the reference itself, as they would to the stages around the filter,
* so their signal currents never flow through the series resistance of the VCM pin.
Vcm reference 0 {vcm}
Rcm reference vcm 100

* input source resistance and current sense
Rin reference input_source 10meg
Vin input_source iin 0

* code pins through series resistance
Vcode0 code0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Rcode0 code0_source code0 10k
Rcode1 code1_source code1 10k
Rcode2 code2_source code2 10k
Rcode3 code3_source code3 10k

* power-down and trim pins through series resistance
* The trim comes from benches/trim.spice, and a bench that steps it alters these sources.
Vpd pd_source 0 0
Vtrim0 trim0_source 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vtrim1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim2 trim2_source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim3 trim3_source 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Rpd pd_source pd 10k
Rtrim0 trim0_source trim0 10k
Rtrim1 trim1_source trim1 10k
Rtrim2 trim2_source trim2 10k
Rtrim3 trim3_source trim3 10k
