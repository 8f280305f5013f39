* tank loss as the coil's series resistance
.include "{coil}"
xl a b conhat_coil l=6n q=8
c1 a b 2.7019p
ra a 0 1e9 noisy=0
rb b 0 1e9 noisy=0
ipk b a dc 0 ac 1
.control
set num_threads=1
set sqrnoise
set filetype=ascii
listing e > {dir}/listing.txt
noise v(a,b) ipk lin 1 1e6 1e6 1
setplot noise1
write {dir}/low.raw
noise v(a,b) ipk lin 5 1.25e9 6.25e9 1
setplot noise2
write {dir}/high.raw
.endc
.end
