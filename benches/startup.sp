CRILA bias: start-up, references and power-down current
* ---------------------------------------------------------------------------
* startup.sp   Bias start-up from a supply ramp and from bias_en
* ---------------------------------------------------------------------------
* Both configurations that run this deck simulate the drawn bias block from
* its extraction, so no wire loads are placed beside it.

.include benches/startup_body.sp
.end
