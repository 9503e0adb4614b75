.subckt jw_sf hp hn op on vbp vdda vss

* FOLLOWERS
* 24u keeps VSG low at 200 uA, so the current source keeps its headroom at the tone's peak
* at ss_cold and the preamplifier pair its VDS at fs, 1.14 V, -40 C
xfp vss hp op vdda sg13_lv_pmos w=24u l=0.13u ng=12
xfn vss hn on vdda sg13_lv_pmos w=24u l=0.13u ng=12

* CURRENT SOURCES
* 200 uA each, the size of the bias diode; wide so that VDsat stays near 80 mV.
* The follower slews up on this current into the preamplifier's 48u pair. With 100 uA its
* output still carried 6 % of the sample before at the decision, and held-sample HD3 was
* -43 dBc at ss_cold; 150 uA gave -46 dBc at CM 0.18 V, 200 uA -49 dBc.
xsp op vbp vdda vdda sg13_lv_pmos w=160u l=0.3u ng=32
xsn on vbp vdda vdda sg13_lv_pmos w=160u l=0.3u ng=32

.ends jw_sf
