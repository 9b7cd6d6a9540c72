dectrimxtal record_code_step_0_64: load code stepped from 0 to 64 on transistors

.param start_code = 0
.param step_code = 64
.param step_at = 300u
.param stop_at = 1000u
.include record_code_step.spice
.end
