# lucidring

.PHONY: all test sample setup clean

all: setup
	tclsh bin/lucidring run
	signoff run signoff/lucidring_hd_full.toml
	signoff run signoff/lucidring_hdll_full.toml
	tclsh bin/lucidring histograms

test: setup
	tclsh tests/all.tcl

sample: setup
	tclsh bin/lucidring sample

setup:
	bash bin/setup

clean:
	rm -rf build tests/work
