import os, shutil, sys
from pathlib import Path
out = Path("build/work/sense/probe"); out.mkdir(parents=True, exist_ok=True)
(out / "env.txt").write_text("\n".join("%s=%s" % kv for kv in sorted(os.environ.items()) if kv[0].startswith("SIGNOFF")))
shutil.copy(os.environ["SIGNOFF_HEADER"], out / "header.sp")
shutil.copy(os.environ["SIGNOFF_NETLIST"], out / "netlist.sp")
sys.exit(1)
