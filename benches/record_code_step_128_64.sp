dectrimxtal record_code_step_128_64: load code stepped from 128 to 64 on transistors

.param start_code = 128
.param step_code = 64
.param step_at = 20u
.param stop_at = 1000u
.include record_code_step.spice
.end
