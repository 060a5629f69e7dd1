* matched 3 dB pi pad between a noiseless 50 ohm source and load
* shunt arms 50*(3+2*sqrt(2)), series arm 50/(2*sqrt(2))
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
rshunt1 in 0 291.42136
rseries in out 17.677670
rshunt2 out 0 291.42136
rload out 0 50 noisy=0
