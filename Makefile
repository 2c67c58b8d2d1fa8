# lucidring

.PHONY: all test sample update setup clean

all: setup
	tclsh bin/lucidring run
	signoff run signoff/lucidring_hd_full.toml
	signoff run signoff/lucidring_hdll_full.toml
	tclsh bin/lucidring histograms

test: setup
	tclsh tests/all.tcl

sample: setup
	tclsh bin/lucidring sample

update: setup
	tclsh bin/lucidring update

setup:
	bash bin/setup

clean:
	rm -rf build tests/work
