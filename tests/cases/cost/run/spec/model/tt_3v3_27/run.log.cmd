python3 model/bench.py
