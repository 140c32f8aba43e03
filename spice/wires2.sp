* doubled wire load
.param cwire=0.30f
