dectrimxtal record_code_step_0_128: load code stepped from 0 to 128 on transistors

.param start_code = 0
.param step_code = 128
.param step_at = 300u
.param stop_at = 1000u
.include record_code_step.spice
.end
