# Pump drew current when disabled

With en = 0 the pump drew 240 uA, and with force = 0 the idle force amplifier drew 47 uA. The pull-ups that turn an amplifier's output device off also drove current backwards through the lvt pMOS input pair into the pair's mirror. An nMOS switch in series with the output side of each pMOS pair now opens with the enable. The pump draws 4 nA with en = 0, apart from the bias current that the bench's stand-in still sources into ib_cp.
