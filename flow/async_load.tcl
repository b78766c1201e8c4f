# Async-load flops to set/reset flops

# dfflibmap cannot map an async-load flop and the kit has none, so each one becomes a flop with
# asynchronous set and reset (set = load and data, reset = load and not data)
yosys proc
yosys techmap {t:$aldff} {t:$aldffe}
yosys dfflegalize -cell {$_DFFSR_PNN_} x {t:$_ALDFF_*} {t:$_ALDFFE_*}
yosys select -assert-none {t:$_ALDFF_*} {t:$_ALDFFE_*} {t:$aldff*}
