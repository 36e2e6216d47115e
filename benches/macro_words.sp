* Test words of the macro bench, written by scripts/serial_words.py
* vbe comp_off=0 applied at 30 us, ptat comp_off=0 applied at 72 us, vref comp_off=0 applied at 114 us, vref comp_off=1 applied at 155 us, vref comp_off=0 applied at 185 us, ptat comp_off=0 applied at 205 us
* Each input is driven through 1 kOhm with 10 ns edges; tclk stops before tload rises.
Vtclk tclk_drive 0 pwl(0 0 26850n 0 26860n {vdd_lv} 26900n {vdd_lv} 26910n 0 26950n 0 26960n {vdd_lv} 27000n {vdd_lv} 27010n 0 27050n 0 27060n {vdd_lv} 27100n {vdd_lv} 27110n 0 27150n 0 27160n {vdd_lv} 27200n {vdd_lv} 27210n 0 27250n 0 27260n {vdd_lv} 27300n {vdd_lv} 27310n 0 27350n 0 27360n {vdd_lv} 27400n {vdd_lv} 27410n 0 27450n 0 27460n {vdd_lv} 27500n {vdd_lv} 27510n 0 27550n 0 27560n {vdd_lv} 27600n {vdd_lv} 27610n 0 27650n 0 27660n {vdd_lv} 27700n {vdd_lv} 27710n 0 27750n 0 27760n {vdd_lv} 27800n {vdd_lv} 27810n 0 27850n 0 27860n {vdd_lv} 27900n {vdd_lv} 27910n 0 68850n 0 68860n {vdd_lv} 68900n {vdd_lv} 68910n 0 68950n 0 68960n {vdd_lv} 69000n {vdd_lv} 69010n 0 69050n 0 69060n {vdd_lv} 69100n {vdd_lv} 69110n 0 69150n 0 69160n {vdd_lv} 69200n {vdd_lv} 69210n 0 69250n 0 69260n {vdd_lv} 69300n {vdd_lv} 69310n 0 69350n 0 69360n {vdd_lv} 69400n {vdd_lv} 69410n 0 69450n 0 69460n {vdd_lv} 69500n {vdd_lv} 69510n 0 69550n 0 69560n {vdd_lv} 69600n {vdd_lv} 69610n 0 69650n 0 69660n {vdd_lv} 69700n {vdd_lv} 69710n 0 69750n 0 69760n {vdd_lv} 69800n {vdd_lv} 69810n 0 69850n 0 69860n {vdd_lv} 69900n {vdd_lv} 69910n 0 110850n 0 110860n {vdd_lv} 110900n {vdd_lv} 110910n 0 110950n 0 110960n {vdd_lv} 111000n {vdd_lv} 111010n 0 111050n 0 111060n {vdd_lv} 111100n {vdd_lv} 111110n 0 111150n 0 111160n {vdd_lv} 111200n {vdd_lv} 111210n 0 111250n 0 111260n {vdd_lv} 111300n {vdd_lv} 111310n 0 111350n 0 111360n {vdd_lv} 111400n {vdd_lv} 111410n 0 111450n 0 111460n {vdd_lv} 111500n {vdd_lv} 111510n 0 111550n 0 111560n {vdd_lv} 111600n {vdd_lv} 111610n 0 111650n 0 111660n {vdd_lv} 111700n {vdd_lv} 111710n 0 111750n 0 111760n {vdd_lv} 111800n {vdd_lv} 111810n 0 111850n 0 111860n {vdd_lv} 111900n {vdd_lv} 111910n 0 153650n 0 153660n {vdd_lv} 153700n {vdd_lv} 153710n 0 153750n 0 153760n {vdd_lv} 153800n {vdd_lv} 153810n 0 153850n 0 153860n {vdd_lv} 153900n {vdd_lv} 153910n 0 153950n 0 153960n {vdd_lv} 154000n {vdd_lv} 154010n 0 154050n 0 154060n {vdd_lv} 154100n {vdd_lv} 154110n 0 154150n 0 154160n {vdd_lv} 154200n {vdd_lv} 154210n 0 154250n 0 154260n {vdd_lv} 154300n {vdd_lv} 154310n 0 154350n 0 154360n {vdd_lv} 154400n {vdd_lv} 154410n 0 154450n 0 154460n {vdd_lv} 154500n {vdd_lv} 154510n 0 154550n 0 154560n {vdd_lv} 154600n {vdd_lv} 154610n 0 154650n 0 154660n {vdd_lv} 154700n {vdd_lv} 154710n 0 183650n 0 183660n {vdd_lv} 183700n {vdd_lv} 183710n 0 183750n 0 183760n {vdd_lv} 183800n {vdd_lv} 183810n 0 183850n 0 183860n {vdd_lv} 183900n {vdd_lv} 183910n 0 183950n 0 183960n {vdd_lv} 184000n {vdd_lv} 184010n 0 184050n 0 184060n {vdd_lv} 184100n {vdd_lv} 184110n 0 184150n 0 184160n {vdd_lv} 184200n {vdd_lv} 184210n 0 184250n 0 184260n {vdd_lv} 184300n {vdd_lv} 184310n 0 184350n 0 184360n {vdd_lv} 184400n {vdd_lv} 184410n 0 184450n 0 184460n {vdd_lv} 184500n {vdd_lv} 184510n 0 184550n 0 184560n {vdd_lv} 184600n {vdd_lv} 184610n 0 184650n 0 184660n {vdd_lv} 184700n {vdd_lv} 184710n 0 203650n 0 203660n {vdd_lv} 203700n {vdd_lv} 203710n 0 203750n 0 203760n {vdd_lv} 203800n {vdd_lv} 203810n 0 203850n 0 203860n {vdd_lv} 203900n {vdd_lv} 203910n 0 203950n 0 203960n {vdd_lv} 204000n {vdd_lv} 204010n 0 204050n 0 204060n {vdd_lv} 204100n {vdd_lv} 204110n 0 204150n 0 204160n {vdd_lv} 204200n {vdd_lv} 204210n 0 204250n 0 204260n {vdd_lv} 204300n {vdd_lv} 204310n 0 204350n 0 204360n {vdd_lv} 204400n {vdd_lv} 204410n 0 204450n 0 204460n {vdd_lv} 204500n {vdd_lv} 204510n 0 204550n 0 204560n {vdd_lv} 204600n {vdd_lv} 204610n 0 204650n 0 204660n {vdd_lv} 204700n {vdd_lv} 204710n 0)
Rtclk tclk_drive tclk 1k
Vtdi tdi_drive 0 pwl(0 0 26800n 0 26810n {vdd_lv} 26900n {vdd_lv} 26910n 0 27000n 0 27010n {vdd_lv} 27100n {vdd_lv} 27110n 0 27300n 0 27310n {vdd_lv} 27400n {vdd_lv} 27410n 0 27500n 0 27510n {vdd_lv} 27600n {vdd_lv} 27610n 0 27700n 0 27710n {vdd_lv} 27800n {vdd_lv} 27810n 0 68800n 0 68810n {vdd_lv} 68900n {vdd_lv} 68910n 0 69000n 0 69010n {vdd_lv} 69100n {vdd_lv} 69110n 0 69300n 0 69310n {vdd_lv} 69400n {vdd_lv} 69410n 0 69500n 0 69510n {vdd_lv} 69700n {vdd_lv} 69710n 0 110800n 0 110810n {vdd_lv} 110900n {vdd_lv} 110910n 0 111000n 0 111010n {vdd_lv} 111100n {vdd_lv} 111110n 0 111300n 0 111310n {vdd_lv} 111400n {vdd_lv} 111410n 0 111500n 0 111510n {vdd_lv} 111800n {vdd_lv} 111810n 0 153600n 0 153610n {vdd_lv} 153700n {vdd_lv} 153710n 0 153800n 0 153810n {vdd_lv} 153900n {vdd_lv} 153910n 0 154100n 0 154110n {vdd_lv} 154200n {vdd_lv} 154210n 0 154300n 0 154310n {vdd_lv} 154700n {vdd_lv} 154710n 0 183600n 0 183610n {vdd_lv} 183700n {vdd_lv} 183710n 0 183800n 0 183810n {vdd_lv} 183900n {vdd_lv} 183910n 0 184100n 0 184110n {vdd_lv} 184200n {vdd_lv} 184210n 0 184300n 0 184310n {vdd_lv} 184600n {vdd_lv} 184610n 0 203600n 0 203610n {vdd_lv} 203700n {vdd_lv} 203710n 0 203800n 0 203810n {vdd_lv} 203900n {vdd_lv} 203910n 0 204100n 0 204110n {vdd_lv} 204200n {vdd_lv} 204210n 0 204300n 0 204310n {vdd_lv} 204500n {vdd_lv} 204510n 0)
Rtdi tdi_drive tdi 1k
Vtload tload_drive 0 pwl(0 0 28000n 0 28010n {vdd_lv} 30000n {vdd_lv} 30010n 0 70000n 0 70010n {vdd_lv} 72000n {vdd_lv} 72010n 0 112000n 0 112010n {vdd_lv} 114000n {vdd_lv} 114010n 0 154800n 0 154810n {vdd_lv} 155000n {vdd_lv} 155010n 0 184800n 0 184810n {vdd_lv} 185000n {vdd_lv} 185010n 0 204800n 0 204810n {vdd_lv} 205000n {vdd_lv} 205010n 0)
Rtload tload_drive tload 1k
Vrst_n rst_n_drive 0 pwl(0 {vdd_lv} 500n {vdd_lv} 510n 0 10000n 0 10010n {vdd_lv} 190000n {vdd_lv} 190010n 0 203000n 0 203010n {vdd_lv})
Rrst_n rst_n_drive rst_n 1k
