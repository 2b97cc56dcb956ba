#!/bin/sh
# Reset test on a copy with a deliberate reset bug
# The reset test must fail there, or it could not catch an output left unknown.
set -u
here=$(cd "$(dirname "$0")/../.." && pwd)
copy=$(mktemp -d /tmp/hilock_reset_bug.XXXXXX)
trap 'rm -rf "$copy"' EXIT
mkdir -p "$copy/tests"
cp -r "$here/rtl" "$copy/rtl"
cp -r "$here/tests/logic" "$copy/tests/logic"
echo "reset-bug-test: applying tests/logic/reset_bug.patch to a copy"
if ! (cd "$copy" && patch -p1 --quiet < tests/logic/reset_bug.patch); then
    echo "reset-bug-test: the patch does not apply" >&2
    exit 1
fi
if sh "$copy/tests/logic/reset_test.sh" "$copy" "$copy/build" > "$copy/log" 2>&1; then
    cat "$copy/log"
    echo "reset-bug-test: the reset test passed a copy with an unreset word register" >&2
    exit 1
fi
grep -E "reset_unknown_bits|reset-test" "$copy/log"
if ! grep -q "^reset_unknown_bits = [1-9]" "$copy/log"; then
    echo "reset-bug-test: the reset test failed without counting the unknown bits" >&2
    exit 1
fi
echo "reset-bug-test: pass, the reset test caught the bug"
