"""Reports label points shared by different nets or several pins."""
import re, sys, collections
points = collections.defaultdict(set)
for line in open(sys.argv[1]):
    m = re.match(r'C \{lab_pin.sym\} (\S+) (\S+) .*lab=(\S+)\}', line)
    if m:
        points[(m.group(1), m.group(2))].add(m.group(3))
count = collections.Counter()
for line in open(sys.argv[1]):
    m = re.match(r'C \{lab_pin.sym\} (\S+) (\S+) ', line)
    if m:
        count[(m.group(1), m.group(2))] += 1
bad = [(p, n) for p, n in points.items() if len(n) > 1 or count[p] > 1]
for p, n in bad:
    print('shared point', p, sorted(n), count[p])
print('checked', len(points), 'label points,', len(bad), 'shared')
