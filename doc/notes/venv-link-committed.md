# A virtual environment link committed with a change

A working tree for the lane bench's start held `.venv` as a link to the main tree's virtual environment. `.gitignore` listed `.venv/`, which matches a folder and not a link, so `git add -A` committed the link (59606c8). Checking that commit out in the main tree replaced its real `.venv` folder with the link, which then pointed at itself, and a clean-clone `.ci/run` stopped at `make venv` with "Too many levels of symbolic links".

Fix (357a7ef): the link is out of the repository, `.gitignore` lists `.venv`, which matches a folder and a link alike, and the main tree's environment was made again with `make venv`. The next clean-clone `.ci/run` built its own environment and ended with exit 0.
