# Planted cases that are not caught

These patches are deliberate test bugs that no row of the specification catches. They stay here as
listed misses, and no [[fault]] entry names them, because signoff would fail on a fault that it
does not catch.

| patch | slip | result | note |
|---|---|---|---|
| live_sink_replica_bias.patch | the live row's sink gate on the amplifier's replica-sink bias | follower current 0.55 uA in program and at transfer alike, so its drop cancels; model_agreement 2.25 mV at tt (limit 5 mV) | doc/notes/model-planted-fault.md |
