* ---------------------------------------------------------------------------
* model_header.sp   Corner header for the model decks' stand-in runs
* ---------------------------------------------------------------------------
.param vdd = 1.8
