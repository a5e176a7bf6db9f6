# ==============================================================================
# conftest.py            test path set-up
# ==============================================================================
import importlib.util
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
os.chdir(ROOT)

# benches/model.py has the name of the model package, so the root must lead
# the path and the bench is imported by its file, as model_bench.
spec = importlib.util.spec_from_file_location("model_bench",
                                              os.path.join(ROOT, "benches", "model.py"))
sys.modules["model_bench"] = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sys.modules["model_bench"])
