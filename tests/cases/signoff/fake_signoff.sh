#!/bin/sh
# fake_signoff.sh  stands in for signoff run in the make target's test
# usage: fake_signoff.sh run CONFIG -j N; FAKE_MARKS names a file of start
# and end marks, FAKE_FAIL a configuration that ends in failure
echo "start $2" >> "$FAKE_MARKS"
for line in 1 2 3 4; do
    echo "$2 -j $4 line $line"
    sleep 0.2
done
echo "end $2" >> "$FAKE_MARKS"
if [ "$2" = "$FAKE_FAIL" ]; then
    echo "SIGNOFF FAIL"
    exit 1
fi
echo "SIGNOFF PASS"
