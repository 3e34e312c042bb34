* twelve tones of {amplitude} a side from 100 Hz to 20 kHz, whole periods in
* the window of {window} that follows {settle} of settling
btones tones 0 v = sin(628.3185*time) + sin(1256.637*time) + sin(1884.956*time) + sin(3141.593*time)
+ + sin(5026.548*time) + sin(8168.141*time) + sin(12566.37*time) + sin(20106.19*time)
+ + sin(31415.93*time) + sin(50265.48*time) + sin(80424.77*time) + sin(125663.7*time)
einp inp vcm tones 0 {amplitude}
einn inn vcm tones 0 {-amplitude}
.param settle=4m window=10m amplitude=1m
.csparam stop={settle + window} start={settle}
