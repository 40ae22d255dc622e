bash tests/logic/verilator.sh
