* bench photodiode: cathode k, anode a, light in volts that stand for amperes
.subckt photodiode k a light params: test=0 diffusion=0.3 acmag=0
cj k a 2p
rsh k a 1g

* drift and diffusion shares of the light
bdrift k a i = (1 - {diffusion}) * (1 - {test}) * max(v(light), 0)
bdiff 0 lag i = {diffusion} * (1 - {test}) * max(v(light), 0)

* 0.5 us diffusion lag
rlag lag 0 1meg
clag lag 0 0.5p
glag k a lag 0 1u

* small-signal drive, linear at any light level
vac acin 0 dc 0 ac {acmag}
gacdrift k a acin 0 {1 - diffusion}
gacdiff 0 lag acin 0 {diffusion}
.ends
