* the lines of nb_decode, running at the fixture's trim, for benches that drive nb_bias or nb_core without it
Vsleep sleep_source 0 0
Vsleepb sleepb_source 0 {vdd}
Vten0 ten0_source 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vten1 ten1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vten2 ten2_source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vten3 ten3_source 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Rsleep sleep_source sleep 10k
Rsleepb sleepb_source sleepb 10k
Rten0 ten0_source ten0 10k
Rten1 ten1_source ten1 10k
Rten2 ten2_source ten2 10k
Rten3 ten3_source ten3 10k
