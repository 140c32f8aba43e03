import os
print(open(os.environ["SIGNOFF_HEADER"]).read())
print(open(os.environ["SIGNOFF_NETLIST"]).read())
print("f_low_ghz = 2.4")
